v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1} 0 -540 0 0 0.4 0.4 {}
T {lvt loads 16/20 at the mirror unit's current density, so OUT sits where the mirror gate needs it} 0 -500 0 0 0.3 0.3 {}
T {lvt pair 400/4 in weak inversion keeps TAIL above 0.1 V at 125 C; the area is for offset} 0 -270 0 0 0.3 0.3 {}
T {tail from NB} 140 -70 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3 W=16 L=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=N1}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
N 20 -400 100 -400 {lab=VDD}
C {lab_pin.sym} 100 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -400 0 0 {name=M4 W=16 L=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -400 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 300 -430 0 1 {name=l6 lab=VDD}
N 300 -400 380 -400 {lab=VDD}
C {lab_pin.sym} 380 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 300 -370 0 1 {name=l8 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 W=400 L=4 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 20 -230 0 1 {name=l10 lab=N1}
N 20 -200 100 -200 {lab=VSS}
C {lab_pin.sym} 100 -200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -170 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -200 0 0 {name=M2 W=400 L=4 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -200 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 300 -230 0 1 {name=l14 lab=OUT}
N 300 -200 380 -200 {lab=VSS}
C {lab_pin.sym} 380 -200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 300 -170 0 1 {name=l16 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=M5 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 0 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 160 -30 0 1 {name=l18 lab=TAIL}
N 160 0 240 0 {lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 160 30 0 1 {name=l20 lab=VSS}
