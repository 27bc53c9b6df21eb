v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=pull_up}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=pull_down}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=step0}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=step1}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=step2}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vctr}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=vin}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
T {Inverted step bits, they drive leg and diode sources} 0 -1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MB0p l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l2 lab=s0b}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l3 lab=step0}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l4 lab=vin}
T {sources the up diode segment current} 40 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1000 0 0 {name=MB0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -1030 0 0 {name=l5 lab=s0b}
C {devices/lab_pin.sym} 520 -970 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l7 lab=step0}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l8 lab=vss}
T {static, minimum} 540 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1000 0 0 {name=MB1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1030 0 0 {name=l9 lab=vin}
C {devices/lab_pin.sym} 1020 -970 0 0 {name=l10 lab=s1b}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l11 lab=step1}
C {devices/lab_pin.sym} 1020 -1000 0 0 {name=l12 lab=vin}
T {static, minimum} 1040 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1000 0 0 {name=MB1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1030 0 0 {name=l13 lab=s1b}
C {devices/lab_pin.sym} 1520 -970 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l15 lab=step1}
C {devices/lab_pin.sym} 1520 -1000 0 0 {name=l16 lab=vss}
T {sinks the 3-unit down leg} 1540 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1000 0 0 {name=MB2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1030 0 0 {name=l17 lab=vin}
C {devices/lab_pin.sym} 2020 -970 0 0 {name=l18 lab=s2b}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l19 lab=step2}
C {devices/lab_pin.sym} 2020 -1000 0 0 {name=l20 lab=vin}
T {static, minimum} 2040 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -1000 0 0 {name=MB2n l=0.13u w=2.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -1030 0 0 {name=l21 lab=s2b}
C {devices/lab_pin.sym} 2520 -970 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2480 -1000 0 0 {name=l23 lab=step2}
C {devices/lab_pin.sym} 2520 -1000 0 0 {name=l24 lab=vss}
T {sinks the 15-unit down leg with little drop} 2540 -1020 0 0 0.2 0.2 {}
T {Up meter and PMOS legs into VCTR} 0 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MUIp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l25 lab=vin}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l26 lab=pub}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l27 lab=pull_up}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l28 lab=vin}
T {restores pub, minimum} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=MUIn l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l29 lab=pub}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l31 lab=pull_up}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l32 lab=vss}
T {L = 1 um slows the kick, so nu stays above VCTR - Vt} 540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MUR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l33 lab=vin}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l34 lab=nu}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l35 lab=pull_up}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l36 lab=vin}
T {reset of nu, off before the kick; thick oxide, because the returning kick lifts nu to about 1.6 V} 1040 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MUD l=1u w=2.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l37 lab=vin}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l38 lab=nu}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l39 lab=nu}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l40 lab=vin}
T {8-unit diode, always on} 1540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=MUDS l=1u w=2.4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l41 lab=s0b}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l42 lab=nu}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l43 lab=nu}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l44 lab=vin}
T {8-unit diode, off when step0 is high} 2040 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -400 0 0 {name=MUL0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -430 0 0 {name=l45 lab=vin}
C {devices/lab_pin.sym} 2520 -370 0 0 {name=l46 lab=vctr}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l47 lab=nu}
C {devices/lab_pin.sym} 2520 -400 0 0 {name=l48 lab=vin}
T {1-unit leg, L = 1 um isolates VCTR} 2540 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=MUL1 l=1u w=0.9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -430 0 0 {name=l49 lab=step1}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=l50 lab=vctr}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l51 lab=nu}
C {devices/lab_pin.sym} 3020 -400 0 0 {name=l52 lab=vin}
T {3-unit leg, source on step1} 3040 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -400 0 0 {name=MUL2 l=1u w=4.5u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -430 0 0 {name=l53 lab=step2}
C {devices/lab_pin.sym} 3520 -370 0 0 {name=l54 lab=vctr}
C {devices/lab_pin.sym} 3480 -400 0 0 {name=l55 lab=nu}
C {devices/lab_pin.sym} 3520 -400 0 0 {name=l56 lab=vin}
T {15-unit leg, source on step2} 3540 -420 0 0 0.2 0.2 {}
T {Down meter and NMOS legs from VCTR} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MDI1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l57 lab=vin}
C {devices/lab_pin.sym} 20 230 0 0 {name=l58 lab=pdb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l59 lab=pull_down}
C {devices/lab_pin.sym} 20 200 0 0 {name=l60 lab=vin}
T {minimum, drives the reset} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MDI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l61 lab=pdb}
C {devices/lab_pin.sym} 520 230 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 480 200 0 0 {name=l63 lab=pull_down}
C {devices/lab_pin.sym} 520 200 0 0 {name=l64 lab=vss}
T {minimum} 540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MDI2p l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l65 lab=vin}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l66 lab=pdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l67 lab=pdb}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l68 lab=vin}
T {L = 1 um slows the kick, so nd stays below VCTR + Vt} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MDI2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l69 lab=pdd}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l71 lab=pdb}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l72 lab=vss}
T {restores pdd, minimum} 1540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MDR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l73 lab=nd}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l75 lab=pdb}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l76 lab=vss}
T {reset of nd, off before the kick; thick oxide, because the returning kick takes nd below ground} 2040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=MDD l=1u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l77 lab=nd}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l79 lab=nd}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l80 lab=vss}
T {8-unit diode, always on} 2540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MDDS l=1u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l81 lab=nd}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l82 lab=step0}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l83 lab=nd}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l84 lab=vss}
T {8-unit diode, off when step0 is high} 3040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 200 0 0 {name=MDL0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 170 0 0 {name=l85 lab=vctr}
C {devices/lab_pin.sym} 3520 230 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l87 lab=nd}
C {devices/lab_pin.sym} 3520 200 0 0 {name=l88 lab=vss}
T {1-unit leg, L = 1 um isolates VCTR} 3540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 200 0 0 {name=MDL1 l=1u w=0.9u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 0 {name=l89 lab=vctr}
C {devices/lab_pin.sym} 4020 230 0 0 {name=l90 lab=s1b}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l91 lab=nd}
C {devices/lab_pin.sym} 4020 200 0 0 {name=l92 lab=vss}
T {3-unit leg, source on s1b} 4040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 200 0 0 {name=MDL2 l=1u w=4.5u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 170 0 0 {name=l93 lab=vctr}
C {devices/lab_pin.sym} 4520 230 0 0 {name=l94 lab=s2b}
C {devices/lab_pin.sym} 4480 200 0 0 {name=l95 lab=nd}
C {devices/lab_pin.sym} 4520 200 0 0 {name=l96 lab=vss}
T {15-unit leg, source on s2b} 4540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CU model=cap_cmim w=14.76e-06 l=14.76e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l97 lab=nu}
C {devices/lab_pin.sym} 0 830 0 0 {name=l98 lab=pub}
T {330 fF sets the charge per pulse, five times the hold's share of it} 30 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=CD model=cap_cmim w=14.76e-06 l=14.76e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l99 lab=nd}
C {devices/lab_pin.sym} 500 830 0 0 {name=l100 lab=pdd}
T {330 fF, same as CU} 530 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CH model=cap_cmim w=81.64e-06 l=81.64e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l101 lab=vctr}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l102 lab=vss}
T {10 pF hold: one unit is about 1 mV, ten times the drift of VCTR a decision, and the starve gates' 0.8 pF and ring ripple are small beside it} 1030 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l103 lab=vctr}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l104 lab=vss}
T {about 50 um of wire to both pumps and out} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l105 lab=nu}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l106 lab=vss}
T {20 um across the up legs} 530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l107 lab=nd}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l108 lab=vss}
T {20 um across the down legs} 1030 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l109 lab=pub}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l110 lab=vss}
T {short local wire} 1530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l111 lab=pdd}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l112 lab=vss}
T {short local wire} 2030 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1200 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2500 1170 0 0 {name=l113 lab=pull_up}
C {devices/lab_pin.sym} 2500 1230 0 0 {name=l114 lab=vss}
T {input wire from the buffer} 2530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l115 lab=pull_down}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l116 lab=vss}
T {input wire from the buffer} 3030 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l117 lab=step0}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l118 lab=vss}
T {input wire, also runs to both diode segments} 30 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l119 lab=step1}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l120 lab=vss}
T {input wire, also runs to the up legs} 530 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l121 lab=step2}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l122 lab=vss}
T {input wire, also runs to the up legs} 1030 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1500 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l123 lab=s0b}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l124 lab=vss}
T {to the up diode segment} 1530 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l125 lab=s1b}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l126 lab=vss}
T {to the down legs} 2030 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1500 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2500 1470 0 0 {name=l127 lab=s2b}
C {devices/lab_pin.sym} 2500 1530 0 0 {name=l128 lab=vss}
T {to the down legs} 2530 1480 0 0 0.2 0.2 {}
