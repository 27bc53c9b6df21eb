v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=vctr}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=vss}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=fire}
T {VOUT against VIN} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Msense l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vout}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vin}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=sense}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vout}
T {Wide, so it outruns the sink in subthreshold and trips about 0.45 V above VIN} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=Mbias l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 lab=sense}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=vin}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {About 40 nA sink, a few percent of the ladder current drawn from VOUT} 560 40 0 0 0.2 0.2 {}
T {Clear VCTR while VOUT is low} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=Mfire_p l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l9 lab=vin}
C {devices/lab_pin.sym} 180 400 0 0 {name=l10 lab=sense}
C {devices/lab_pin.sym} 220 430 0 0 {name=l11 lab=fire}
C {devices/lab_pin.sym} 220 400 0 0 {name=l12 lab=vin}
T {Minimum; its gate sees VOUT} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=Mfire_n l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l13 lab=fire}
C {devices/lab_pin.sym} 500 400 0 0 {name=l14 lab=sense}
C {devices/lab_pin.sym} 540 430 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 540 400 0 0 {name=l16 lab=vss}
T {Minimum; its gate sees VOUT} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=Mclear l=1u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l17 lab=vctr}
C {devices/lab_pin.sym} 820 400 0 0 {name=l18 lab=fire}
C {devices/lab_pin.sym} 860 430 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 860 400 0 0 {name=l20 lab=vss}
T {Empties the 10 pF hold within a microsecond at slow_cold; thick oxide and L = 1 um keep its leakage on VCTR near a picoampere} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=Cw_sense model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l21 lab=sense}
C {devices/lab_pin.sym} 200 630 0 0 {name=l22 lab=vss}
T {Local wire, 30 um} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 600 0 0 {name=Cw_fire model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l23 lab=fire}
C {devices/lab_pin.sym} 520 630 0 0 {name=l24 lab=vss}
T {Local wire, 20 um} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=Cw_vctr model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l25 lab=vctr}
C {devices/lab_pin.sym} 840 630 0 0 {name=l26 lab=vss}
T {Wire to the hold capacitor, 30 um} 880 640 0 0 0.2 0.2 {}
