v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -540 0 0 0.4 0.4 {}
T {half a mirror unit copies G into the NB diode} 0 -500 0 0 0.3 0.3 {}
T {10/4 lvt diode and 114 k in series set VCP a cascode VSG plus Vfix below VDD} 280 -470 0 0 0.3 0.3 {}
T {the resistor drop is VREF scaled by a resistor ratio, so it holds Vfix within 0.26 to 0.35 V from -40 to 125 C where a diode alone swings by 0.17 V} 280 -250 0 0 0.3 0.3 {}
T {G to VDD with EN low, 0.42/1 so it leaks little into G at 125 C} 560 -500 0 0 0.3 0.3 {}
T {enable inverter} 840 -500 0 0 0.3 0.3 {}
T {sinks the VCP diode} 280 -70 0 0 0.3 0.3 {}
T {clamps NB with EN low} 560 -70 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=G}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VCP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MB1 W=32 L=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
N 20 -400 100 -400 {lab=VDD}
C {lab_pin.sym} 100 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=NB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -400 0 0 {name=MB5 W=10 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -400 0 0 {name=l5 lab=DIODE}
C {lab_pin.sym} 300 -430 0 1 {name=l6 lab=VDD}
N 300 -400 380 -400 {lab=VDD}
C {lab_pin.sym} 380 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 300 -370 0 1 {name=l8 lab=DIODE}
C {sky130_fd_pr/res_high_po_0p69.sym} 280 -140 2 0 {name=RB L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -170 0 1 {name=l37 lab=DIODE}
C {lab_pin.sym} 300 -140 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 280 -110 0 1 {name=l39 lab=VCP}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 0 {name=MB6 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -400 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 580 -430 0 1 {name=l10 lab=VDD}
N 580 -400 660 -400 {lab=VDD}
C {lab_pin.sym} 660 -400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 -370 0 1 {name=l12 lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 840 -400 0 0 {name=MB8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -400 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 860 -430 0 1 {name=l14 lab=VDD}
N 860 -400 940 -400 {lab=VDD}
C {lab_pin.sym} 940 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 860 -370 0 1 {name=l16 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=MB9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -200 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 860 -230 0 1 {name=l22 lab=ENB}
N 860 -200 940 -200 {lab=VSS}
C {lab_pin.sym} 940 -200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 860 -170 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB3 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 20 -30 0 1 {name=l26 lab=NB}
N 20 0 100 0 {lab=VSS}
C {lab_pin.sym} 100 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MB4 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 0 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 300 -30 0 1 {name=l30 lab=VCP}
N 300 0 380 0 {lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 300 30 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MB7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 580 -30 0 1 {name=l34 lab=NB}
N 580 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 580 30 0 1 {name=l36 lab=VSS}
