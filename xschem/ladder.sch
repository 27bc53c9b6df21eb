v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=t1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {300k unit, 1 uA at typ, 0.8 um wide for matching} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=R2 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=t2}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=t1}
T {same unit as R1} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R3 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=t3}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=t2}
T {same unit as R1} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R4 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 lab=vdiv}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 lab=t3}
T {same unit as R1} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R5 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l9 lab=t5}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l10 lab=vdiv}
T {same unit as R1} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R6 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l11 lab=t6}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l12 lab=t5}
T {same unit as R1} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=R7 w=0.8e-6 l=168e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l13 lab=vout}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l14 lab=t6}
T {same unit as R1} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l15 lab=vdiv}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l16 lab=vss}
T {wire to comparator, 30 um} 2060 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vout}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=vdiv}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vss}
