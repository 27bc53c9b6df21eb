v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=vctr}
C {devices/opin.sym} -300 -360 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -340 0 0 {name=p4 lab=lat}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=bot}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=ndrv}
C {devices/opin.sym} -300 -280 0 0 {name=p7 lab=pdrv}
C {devices/iopin.sym} -300 -260 0 0 {name=p8 lab=vin}
C {devices/iopin.sym} -300 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mstarve l=4u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=lat}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vctr}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vin}
T {Long L keeps it in strong inversion; W, a tenth over the first sizing, gives 12 MHz at VCTR = 0, slow_cold, on the extracted half} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=Mfloor l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l5 lab=lat}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l7 lab=vin}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 lab=vin}
T {About 9 nA puts the floor below the no-load limit with margin at fast_hot; source on vin keeps its large gate off a, which would slow full speed} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mcharge l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=vin}
T {Gates the starve current; on the supply side so a starts low, no charge sharing into lat} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=Mreset l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l13 lab=lat}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=vss}
T {Resets lat fast, beats the keeper 3:1} 1200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 0 0 0 {name=Ctime model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l17 lab=lat}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l18 lab=vss}
T {84 fF timing capacitor sets 12 MHz at VCTR=0, slow_cold} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mkeep l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l19 lab=lat}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l20 lab=latb}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l22 lab=vin}
T {Weak keeper, snaps lat high once latb falls. It is fed through Mcharge, which cuts it off as soon as in rises, so Mreset never fights it} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Msense_p l=0.3u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l23 lab=latb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l24 lab=lat}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 lab=vin}
C {devices/lab_pin.sym} 220 200 0 0 {name=l26 lab=vin}
T {Half the width that the ring speed once needed, which halves the crowbar current while the slow lat ramp passes the threshold} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=Msense_n l=0.3u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l27 lab=latb}
C {devices/lab_pin.sym} 500 200 0 0 {name=l28 lab=lat}
C {devices/lab_pin.sym} 540 230 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l30 lab=vss}
T {Long L limits crowbar on the slow lat ramp; 1.4 times the PMOS width lowers the threshold and speeds the latb fall, and half the earlier 0.7 um still keeps 12 MHz at slow_cold} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=Mring_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 820 200 0 0 {name=l32 lab=latb}
C {devices/lab_pin.sym} 860 170 0 0 {name=l33 lab=vin}
C {devices/lab_pin.sym} 860 200 0 0 {name=l34 lab=vin}
T {Drives the ring node and the bottom-plate driver directly, taper about 4} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=Mring_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l36 lab=latb}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=vss}
T {Drives the ring node and the bottom-plate driver directly, taper about 4} 1200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=Mdrv_p l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l39 lab=bot}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l40 lab=out}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l42 lab=vin}
T {Bottom-plate driver, about 150 ohm in series with the PMOS switch} 1520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mdrv_n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l43 lab=bot}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l44 lab=out}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l46 lab=vss}
T {Bottom-plate driver, about 150 ohm in series with the NMOS switch} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Mnor_p1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l47 lab=nor1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l48 lab=in}
C {devices/lab_pin.sym} 220 370 0 0 {name=l49 lab=vin}
C {devices/lab_pin.sym} 220 400 0 0 {name=l50 lab=vin}
T {NOR(in, bot) drives the 200 fF NMOS bootstrap capacitor, 2x for the stack} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=Mnor_p2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 0 {name=l51 lab=ndrv}
C {devices/lab_pin.sym} 500 400 0 0 {name=l52 lab=bot}
C {devices/lab_pin.sym} 540 370 0 0 {name=l53 lab=nor1}
C {devices/lab_pin.sym} 540 400 0 0 {name=l54 lab=vin}
T {Turns the NMOS switch on once bot has fallen} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=Mnor_n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l55 lab=ndrv}
C {devices/lab_pin.sym} 820 400 0 0 {name=l56 lab=in}
C {devices/lab_pin.sym} 860 430 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 860 400 0 0 {name=l58 lab=vss}
T {Turns the NMOS switch off as in rises, ahead of bot rising} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=Mnor_n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l59 lab=ndrv}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l60 lab=bot}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 lab=vss}
T {Holds ndrv low while bot is high} 1200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=Mnand_p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l63 lab=pdrv}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l64 lab=in}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l65 lab=vin}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l66 lab=vin}
T {Turns the PMOS switch off as in falls, one starved delay ahead of bot falling} 1520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=Mnand_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l67 lab=pdrv}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l68 lab=bot}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l69 lab=vin}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l70 lab=vin}
T {Holds pdrv high while bot is low} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mnand_n1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l71 lab=pdrv}
C {devices/lab_pin.sym} 180 600 0 0 {name=l72 lab=in}
C {devices/lab_pin.sym} 220 630 0 0 {name=l73 lab=nand1}
C {devices/lab_pin.sym} 220 600 0 0 {name=l74 lab=vss}
T {NAND(in, bot) drives the 250 fF PMOS bootstrap capacitor, 2x for the stack} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=Mnand_n2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l75 lab=nand1}
C {devices/lab_pin.sym} 500 600 0 0 {name=l76 lab=bot}
C {devices/lab_pin.sym} 540 630 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 540 600 0 0 {name=l78 lab=vss}
T {Turns the PMOS switch on once bot has risen} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 600 0 0 {name=Cw_lat model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l79 lab=lat}
C {devices/lab_pin.sym} 840 630 0 0 {name=l80 lab=vss}
T {Latch node wire, 20 um} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 600 0 0 {name=Cw_out model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1160 570 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 1160 630 0 0 {name=l82 lab=vss}
T {Ring node wire to next stage, driver and sync, 80 um} 1200 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 600 0 0 {name=Cw_bot model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1480 570 0 0 {name=l83 lab=bot}
C {devices/lab_pin.sym} 1480 630 0 0 {name=l84 lab=vss}
T {Driver to bottom plate wire, 50 um} 1520 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=Cw_pdrv model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l85 lab=pdrv}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l86 lab=vss}
T {Gate drive wire to upper stage} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=Cw_ndrv model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l87 lab=ndrv}
C {devices/lab_pin.sym} 200 830 0 0 {name=l88 lab=vss}
T {Gate drive wire to upper stage} 240 840 0 0 0.2 0.2 {}
