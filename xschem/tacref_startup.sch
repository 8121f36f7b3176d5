v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup} 0 -780 0 0 0.4 0.4 {}
T {enable inverter} 0 -700 0 0 0.3 0.3 {}
T {always-on bias, off with EN low} 280 -740 0 0 0.3 0.3 {}
T {long lvt stacks} 280 -700 0 0 0.3 0.3 {}
T {the replica feed passes MS3N, which G cuts off once the core draws current} 280 100 0 0 0.3 0.3 {}
T {1/20 of a unit feeds the replica} 840 -700 0 0 0.3 0.3 {}
T {replica is one pnp unit, as Q1} 840 -660 0 0 0.3 0.3 {}
T {hysteresis: 1/10 unit more while injecting} 1080 -320 0 0 0.3 0.3 {}
T {switched at its source to keep the leak off R at 125 C} 1080 -280 0 0 0.3 0.3 {}
T {comparator} 1400 -700 0 0 0.3 0.3 {}
T {lvt pair 4/4, loads 1/8, two fingers each to interleave them: low load gm keeps their offset small} 1400 -660 0 0 0.3 0.3 {}
T {inverters to the injector gate} 1960 -700 0 0 0.3 0.3 {}
T {injector} 2520 -480 0 0 0.3 0.3 {}
T {0.42/14 holds the final approach gentle; both injectors held off at VGS = 0} 2520 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=G}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDD}
N 20 -600 100 -600 {lab=VDD}
C {lab_pin.sym} 100 -600 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l4 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MS2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 -430 0 1 {name=l6 lab=ENB}
N 20 -400 100 -400 {lab=VSS}
C {lab_pin.sym} 100 -400 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -370 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -600 0 0 {name=MS3A W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -600 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 300 -630 0 1 {name=l10 lab=VDD}
N 300 -600 380 -600 {lab=VDD}
C {lab_pin.sym} 380 -600 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 300 -570 0 1 {name=l12 lab=RA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -400 0 0 {name=MS3B W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -400 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 300 -430 0 1 {name=l14 lab=RA}
N 300 -400 380 -400 {lab=VDD}
C {lab_pin.sym} 380 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 300 -370 0 1 {name=l16 lab=RB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -200 0 0 {name=MS3C W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -200 0 0 {name=l17 lab=ENB}
C {lab_pin.sym} 300 -230 0 1 {name=l18 lab=RB}
N 300 -200 380 -200 {lab=VDD}
C {lab_pin.sym} 380 -200 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 300 -170 0 1 {name=l20 lab=RC}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MS3N W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 0 0 0 {name=l96 lab=G}
C {lab_pin.sym} 300 -30 0 1 {name=l97 lab=RC}
N 300 0 380 0 {lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 300 30 0 1 {name=l99 lab=R}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -600 0 0 {name=MS4A W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -600 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 580 -630 0 1 {name=l22 lab=VDD}
N 580 -600 660 -600 {lab=VDD}
C {lab_pin.sym} 660 -600 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 580 -570 0 1 {name=l24 lab=NA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -400 0 0 {name=MS4B W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -400 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 580 -430 0 1 {name=l26 lab=NA}
N 580 -400 660 -400 {lab=VDD}
C {lab_pin.sym} 660 -400 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 580 -370 0 1 {name=l28 lab=NC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -200 0 0 {name=MS4C W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -200 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 580 -230 0 1 {name=l30 lab=NC}
N 580 -200 660 -200 {lab=VDD}
C {lab_pin.sym} 660 -200 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 580 -170 0 1 {name=l32 lab=NS}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MS5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l33 lab=NS}
C {lab_pin.sym} 580 -30 0 1 {name=l34 lab=NS}
N 580 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 580 30 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -600 0 0 {name=MS6 W=2 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -600 0 0 {name=l37 lab=G}
C {lab_pin.sym} 860 -630 0 1 {name=l38 lab=VDD}
N 860 -600 940 -600 {lab=VDD}
C {lab_pin.sym} 940 -600 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 860 -570 0 1 {name=l40 lab=R}
C {sky130_fd_pr/pnp_05v5.sym} 840 0 0 0 {name=QR model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 860 -30 0 1 {name=l42 lab=R}
C {lab_pin.sym} 860 30 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -600 0 0 {name=MS8 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -600 0 0 {name=l44 lab=OB}
C {lab_pin.sym} 1140 -630 0 1 {name=l45 lab=VDD}
N 1140 -600 1220 -600 {lab=VDD}
C {lab_pin.sym} 1220 -600 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1140 -570 0 1 {name=l47 lab=RH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -400 0 0 {name=MS7 W=4 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -400 0 0 {name=l48 lab=G}
C {lab_pin.sym} 1140 -430 0 1 {name=l49 lab=RH}
N 1140 -400 1220 -400 {lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1140 -370 0 1 {name=l51 lab=R}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=MS11 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -600 0 0 {name=l52 lab=DR}
C {lab_pin.sym} 1420 -630 0 1 {name=l53 lab=VDD}
N 1420 -600 1500 -600 {lab=VDD}
C {lab_pin.sym} 1500 -600 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1420 -570 0 1 {name=l55 lab=DR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -600 0 0 {name=MS12 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -600 0 0 {name=l56 lab=DR}
C {lab_pin.sym} 1700 -630 0 1 {name=l57 lab=VDD}
N 1700 -600 1780 -600 {lab=VDD}
C {lab_pin.sym} 1780 -600 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1700 -570 0 1 {name=l59 lab=O}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -400 0 0 {name=MS9 W=4 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l60 lab=R}
C {lab_pin.sym} 1420 -430 0 1 {name=l61 lab=DR}
N 1420 -400 1500 -400 {lab=VSS}
C {lab_pin.sym} 1500 -400 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1420 -370 0 1 {name=l63 lab=CT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -400 0 0 {name=MS10 W=4 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -400 0 0 {name=l64 lab=A}
C {lab_pin.sym} 1700 -430 0 1 {name=l65 lab=O}
N 1700 -400 1780 -400 {lab=VSS}
C {lab_pin.sym} 1780 -400 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1700 -370 0 1 {name=l67 lab=CT}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -200 0 0 {name=MS13 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -200 0 0 {name=l68 lab=NS}
C {lab_pin.sym} 1560 -230 0 1 {name=l69 lab=CT}
N 1560 -200 1640 -200 {lab=VSS}
C {lab_pin.sym} 1640 -200 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1560 -170 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -600 0 0 {name=MS14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -600 0 0 {name=l72 lab=O}
C {lab_pin.sym} 1980 -630 0 1 {name=l73 lab=VDD}
N 1980 -600 2060 -600 {lab=VDD}
C {lab_pin.sym} 2060 -600 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1980 -570 0 1 {name=l75 lab=OB}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -400 0 0 {name=MS15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -400 0 0 {name=l76 lab=O}
C {lab_pin.sym} 1980 -430 0 1 {name=l77 lab=OB}
N 1980 -400 2060 -400 {lab=VSS}
C {lab_pin.sym} 2060 -400 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1980 -370 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -600 0 0 {name=MS16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -600 0 0 {name=l80 lab=OB}
C {lab_pin.sym} 2260 -630 0 1 {name=l81 lab=VDD}
N 2260 -600 2340 -600 {lab=VDD}
C {lab_pin.sym} 2340 -600 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2260 -570 0 1 {name=l83 lab=SU}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -400 0 0 {name=MS17 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -400 0 0 {name=l84 lab=OB}
C {lab_pin.sym} 2260 -430 0 1 {name=l85 lab=SU}
N 2260 -400 2340 -400 {lab=VSS}
C {lab_pin.sym} 2340 -400 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2260 -370 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -400 0 0 {name=MS18 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -400 0 0 {name=l88 lab=EN}
C {lab_pin.sym} 2540 -430 0 1 {name=l89 lab=G}
N 2540 -400 2620 -400 {lab=VSS}
C {lab_pin.sym} 2620 -400 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2540 -370 0 1 {name=l91 lab=GI}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -200 0 0 {name=MI W=0.42 L=14 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -200 0 0 {name=l92 lab=SU}
C {lab_pin.sym} 2540 -230 0 1 {name=l93 lab=GI}
N 2540 -200 2620 -200 {lab=VSS}
C {lab_pin.sym} 2620 -200 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2540 -170 0 1 {name=l95 lab=VSS}
T {strong injector} 2800 -780 0 0 0.3 0.3 {}
T {while MSD, a 1/16 copy of a mirror unit, carries less than NS: G far above its final value} 2800 -740 0 0 0.3 0.3 {}
T {then MI alone pulls G until the comparator releases} 2800 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -600 0 0 {name=MSD W=1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 -600 0 0 {name=l100 lab=G}
C {lab_pin.sym} 2820 -630 0 1 {name=l104 lab=VDD}
N 2820 -600 2900 -600 {lab=VDD}
C {lab_pin.sym} 2900 -600 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 2820 -570 0 1 {name=l105 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=MSS W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -400 0 0 {name=l106 lab=NS}
C {lab_pin.sym} 2820 -430 0 1 {name=l107 lab=X}
N 2820 -400 2900 -400 {lab=VSS}
C {lab_pin.sym} 2900 -400 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2820 -370 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MSXD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -200 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} 2820 -230 0 1 {name=l111 lab=X}
N 2820 -200 2900 -200 {lab=VSS}
C {lab_pin.sym} 2900 -200 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2820 -170 0 1 {name=l113 lab=VSS}
T {SX = SU and not X} 3080 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -600 0 0 {name=MSP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 -600 0 0 {name=l114 lab=OB}
C {lab_pin.sym} 3100 -630 0 1 {name=l118 lab=VDD}
N 3100 -600 3180 -600 {lab=VDD}
C {lab_pin.sym} 3180 -600 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 3100 -570 0 1 {name=l119 lab=SP}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -400 0 0 {name=MSP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 -400 0 0 {name=l120 lab=X}
C {lab_pin.sym} 3100 -430 0 1 {name=l124 lab=SP}
N 3100 -400 3180 -400 {lab=VDD}
C {lab_pin.sym} 3180 -400 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 3100 -370 0 1 {name=l125 lab=SX}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -400 0 0 {name=MSN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 -400 0 0 {name=l126 lab=OB}
C {lab_pin.sym} 3380 -430 0 1 {name=l127 lab=SX}
N 3380 -400 3460 -400 {lab=VSS}
C {lab_pin.sym} 3460 -400 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 3380 -370 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -200 0 0 {name=MSN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3340 -200 0 0 {name=l130 lab=X}
C {lab_pin.sym} 3380 -230 0 1 {name=l131 lab=SX}
N 3380 -200 3460 -200 {lab=VSS}
C {lab_pin.sym} 3460 -200 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 3380 -170 0 1 {name=l133 lab=VSS}
T {1/1 sinks 10 to 40 uA from G} 3640 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -400 0 0 {name=MIS W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -400 0 0 {name=l134 lab=SX}
C {lab_pin.sym} 3660 -430 0 1 {name=l135 lab=GI}
N 3660 -400 3740 -400 {lab=VSS}
C {lab_pin.sym} 3740 -400 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 3660 -370 0 1 {name=l137 lab=VSS}
