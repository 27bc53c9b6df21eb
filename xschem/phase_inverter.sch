v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=vctr}
C {devices/opin.sym} -300 -360 0 0 {name=p3 lab=out_next}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=out_third}
C {devices/iopin.sym} -300 -320 0 0 {name=p5 lab=vin}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
T {Half-slot ramp, started and reset by the same ring node as the source latch} -300 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mcharge l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vin}
T {Same as the delay cell's, so the ramp starts when lat does} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=Mstarve l=4u w=0.66u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l5 lab=ramp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=vctr}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 lab=vin}
T {Half the delay cell's starve width and length-matched, so it tracks VCTR and corner} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mreset l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=ramp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {Clears the ramp within a nanosecond of in rising} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=Cramp model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l13 lab=ramp}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l14 lab=vss}
T {19 fF, with the gates and drains a quarter of lat's load, so the ramp trips at mid-slot} 1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Msense_p l=0.72u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=snap}
C {devices/lab_pin.sym} 180 200 0 0 {name=l16 lab=ramp}
C {devices/lab_pin.sym} 220 170 0 0 {name=l17 lab=vin}
C {devices/lab_pin.sym} 220 200 0 0 {name=l18 lab=vin}
T {The delay cell's sense inverter at half its strength and the same ratio, so both switch at one threshold while the slow ramp passes through it with little crowbar current} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Msense_n l=0.72u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l19 lab=snap}
C {devices/lab_pin.sym} 500 200 0 0 {name=l20 lab=ramp}
C {devices/lab_pin.sym} 540 230 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l22 lab=vss}
T {Same ratio as the delay cell's sense inverter} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mkeep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l35 lab=ramp}
C {devices/lab_pin.sym} 180 600 0 0 {name=l36 lab=snap}
C {devices/lab_pin.sym} 220 570 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 220 600 0 0 {name=l38 lab=vin}
T {The delay cell's keeper: snaps the ramp up once snap falls, so no gate sits on the slow tail of the starved ramp. It is fed through Mcharge, which cuts it off as soon as in rises, so it never fights Mreset} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=Mbuffer_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l39 lab=snapb}
C {devices/lab_pin.sym} 500 600 0 0 {name=l40 lab=snap}
C {devices/lab_pin.sym} 540 570 0 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 540 600 0 0 {name=l42 lab=vin}
T {Small, loaded only by the drive inverter} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=Mbuffer_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l43 lab=snapb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l44 lab=snap}
C {devices/lab_pin.sym} 860 630 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 860 600 0 0 {name=l46 lab=vss}
T {Small, loaded only by the drive inverter} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Mphase_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 830 0 0 {name=l47 lab=drive}
C {devices/lab_pin.sym} 180 800 0 0 {name=l48 lab=snapb}
C {devices/lab_pin.sym} 220 770 0 0 {name=l49 lab=vin}
C {devices/lab_pin.sym} 220 800 0 0 {name=l50 lab=vin}
T {Restores drive within a few nanoseconds, long before the next kick} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=Mphase_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l51 lab=drive}
C {devices/lab_pin.sym} 500 800 0 0 {name=l52 lab=snapb}
C {devices/lab_pin.sym} 540 830 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 540 800 0 0 {name=l54 lab=vss}
T {Pulls the 70 fF drive line down in about a nanosecond, so the kick lands as one step} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=Cnext model=cap_cmim w=1.84e-6 l=1.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l23 lab=out_next}
C {devices/lab_pin.sym} 840 230 0 0 {name=l24 lab=drive}
T {5 fF DC block into latch k+1, whose ramp starts at mid-slot in antiphase; about 55 mV on lat} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 200 0 0 {name=Cthird model=cap_cmim w=1.84e-6 l=1.84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l25 lab=out_third}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l26 lab=drive}
T {5 fF DC block into latch k+3, which pulls in the offsets that latch k+1 cannot see} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=Cw_drive model=cparasitic C=14f spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l27 lab=drive}
C {devices/lab_pin.sym} 200 430 0 0 {name=l28 lab=vss}
T {Wire across to the other half and along two stages, 140 um; the blocks sit at the far end} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=Cw_next model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l29 lab=out_next}
C {devices/lab_pin.sym} 520 430 0 0 {name=l30 lab=vss}
T {Stub to the latch node, 10 um} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 400 0 0 {name=Cw_third model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l31 lab=out_third}
C {devices/lab_pin.sym} 840 430 0 0 {name=l32 lab=vss}
T {Stub to the latch node, 10 um} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 400 0 0 {name=Cw_ramp model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l33 lab=ramp}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l34 lab=vss}
T {Local wire} 1200 440 0 0 0.2 0.2 {}
