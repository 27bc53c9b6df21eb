v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -380 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -360 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mphase_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=inj}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vin}
T {Small, drives only the DC-block capacitor} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Mphase_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 lab=inj}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {Small, drives only the DC-block capacitor} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=Cblock model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 lab=inj}
T {10 fF DC block, kicks the other latch node by about 0.1 V} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 0 0 0 {name=Cw_inj model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l11 lab=inj}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l12 lab=vss}
T {Local wire} 1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 0 0 0 {name=Cw_out model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l14 lab=vss}
T {Wire across to the other half, 100 um} 1520 40 0 0 0.2 0.2 {}
