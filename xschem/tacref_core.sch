v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror} 0 -940 0 0 0.4 0.4 {}
T {64/16 lvt unit: 5 uA at 0.2 V overdrive, 1024 um2 for matching} 0 -900 0 0 0.3 0.3 {}
T {lvt on purpose: pfet_01v8 needs VSG near 1.2 V at slow_cold} 1120 -900 0 0 0.3 0.3 {}
T {20/2 cascodes on VCP} 0 -670 0 0 0.3 0.3 {}
T {80/2 in its own n-well, body on D4} 840 -670 0 0 0.3 0.3 {}
T {range steering} 1120 -670 0 0 0.3 0.3 {}
T {lvt pair per range unit} 1120 -470 0 0 0.3 0.3 {}
T {the off switch stays off because its source sits Vfix below its VDD gate} 1120 -320 0 0 0.3 0.3 {}
T {range inverter} 1960 -670 0 0 0.3 0.3 {}
T {1:8 pnp} 0 -210 0 0 0.4 0.4 {}
T {nine 3.4 um units, Q1 alone against eight in parallel, each its own instance} 0 -170 0 0 0.3 0.3 {}
T {ota2} 2600 -940 0 0 0.4 0.4 {}
T {lvt loads 4/2, second stage 8/2 at twice the load current} 2600 -900 0 0 0.3 0.3 {}
T {10/2 nfet pair: inputs near VDD need the higher threshold to stay saturated} 2600 -670 0 0 0.3 0.3 {}
T {sinks from NB} 2600 -470 0 0 0.3 0.3 {}
T {1 pF miller cap, 50 k nulling resistor above 1/gm of MA6} 3440 -760 0 0 0.3 0.3 {}
C {iopin.sym} -440 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -440 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -720 0 0 {name=p3 lab=G}
C {ipin.sym} -440 -680 0 0 {name=p4 lab=VCP}
C {ipin.sym} -440 -640 0 0 {name=p5 lab=NB}
C {iopin.sym} -440 -600 0 0 {name=p6 lab=A}
C {iopin.sym} -440 -560 0 0 {name=p7 lab=B}
C {iopin.sym} -440 -520 0 0 {name=p8 lab=C}
C {opin.sym} -440 -480 0 0 {name=p9 lab=VREF}
C {opin.sym} -440 -440 0 0 {name=p10 lab=IOUT}
C {ipin.sym} -440 -400 0 0 {name=p11 lab=RANGE}
C {opin.sym} -440 -360 0 0 {name=p12 lab=GR}
C {ipin.sym} -440 -320 0 0 {name=p13 lab=GC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MP1 W=64 L=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -800 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 -830 0 1 {name=l2 lab=VDD}
N 20 -800 100 -800 {lab=VDD}
C {lab_pin.sym} 100 -800 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -770 0 1 {name=l4 lab=D1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -800 0 0 {name=MP2 W=64 L=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -800 0 0 {name=l5 lab=G}
C {lab_pin.sym} 300 -830 0 1 {name=l6 lab=VDD}
N 300 -800 380 -800 {lab=VDD}
C {lab_pin.sym} 380 -800 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 300 -770 0 1 {name=l8 lab=D2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -800 0 0 {name=MP3 W=64 L=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -800 0 0 {name=l9 lab=G}
C {lab_pin.sym} 580 -830 0 1 {name=l10 lab=VDD}
N 580 -800 660 -800 {lab=VDD}
C {lab_pin.sym} 660 -800 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 -770 0 1 {name=l12 lab=D3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -800 0 0 {name=MP4 W=64 L=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -800 0 0 {name=l13 lab=G}
C {lab_pin.sym} 860 -830 0 1 {name=l14 lab=VDD}
N 860 -800 940 -800 {lab=VDD}
C {lab_pin.sym} 940 -800 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 860 -770 0 1 {name=l16 lab=D4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -800 0 0 {name=MP4R1 W=64 L=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -800 0 0 {name=l17 lab=G}
C {lab_pin.sym} 1140 -830 0 1 {name=l18 lab=VDD}
N 1140 -800 1220 -800 {lab=VDD}
C {lab_pin.sym} 1220 -800 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1140 -770 0 1 {name=l20 lab=E1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -800 0 0 {name=MP4R2 W=64 L=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -800 0 0 {name=l21 lab=G}
C {lab_pin.sym} 1420 -830 0 1 {name=l22 lab=VDD}
N 1420 -800 1500 -800 {lab=VDD}
C {lab_pin.sym} 1500 -800 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1420 -770 0 1 {name=l24 lab=E2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -800 0 0 {name=MP4R3 W=64 L=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -800 0 0 {name=l25 lab=G}
C {lab_pin.sym} 1700 -830 0 1 {name=l26 lab=VDD}
N 1700 -800 1780 -800 {lab=VDD}
C {lab_pin.sym} 1780 -800 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1700 -770 0 1 {name=l28 lab=E3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MC1 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l29 lab=VCP}
C {lab_pin.sym} 20 -630 0 1 {name=l30 lab=D1}
N 20 -600 100 -600 {lab=VDD}
C {lab_pin.sym} 100 -600 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l32 lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -600 0 0 {name=MC2 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -600 0 0 {name=l33 lab=VCP}
C {lab_pin.sym} 300 -630 0 1 {name=l34 lab=D2}
N 300 -600 380 -600 {lab=VDD}
C {lab_pin.sym} 380 -600 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 300 -570 0 1 {name=l36 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -600 0 0 {name=MC3 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -600 0 0 {name=l37 lab=VCP}
C {lab_pin.sym} 580 -630 0 1 {name=l38 lab=D3}
N 580 -600 660 -600 {lab=VDD}
C {lab_pin.sym} 660 -600 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 580 -570 0 1 {name=l40 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -600 0 0 {name=MC4 W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -600 0 0 {name=l41 lab=GC}
C {lab_pin.sym} 860 -630 0 1 {name=l42 lab=D4}
N 860 -600 940 -600 {lab=D4}
C {lab_pin.sym} 940 -600 0 1 {name=l43 lab=D4}
C {lab_pin.sym} 860 -570 0 1 {name=l44 lab=IOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -600 0 0 {name=MS1D W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -600 0 0 {name=l45 lab=RANGEB}
C {lab_pin.sym} 1140 -630 0 1 {name=l46 lab=E1}
N 1140 -600 1220 -600 {lab=VDD}
C {lab_pin.sym} 1220 -600 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1140 -570 0 1 {name=l48 lab=D4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=MS2D W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -600 0 0 {name=l49 lab=RANGEB}
C {lab_pin.sym} 1420 -630 0 1 {name=l50 lab=E2}
N 1420 -600 1500 -600 {lab=VDD}
C {lab_pin.sym} 1500 -600 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1420 -570 0 1 {name=l52 lab=D4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -600 0 0 {name=MS3D W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -600 0 0 {name=l53 lab=RANGEB}
C {lab_pin.sym} 1700 -630 0 1 {name=l54 lab=E3}
N 1700 -600 1780 -600 {lab=VDD}
C {lab_pin.sym} 1780 -600 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1700 -570 0 1 {name=l56 lab=D4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -400 0 0 {name=MS1G W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -400 0 0 {name=l57 lab=RANGE}
C {lab_pin.sym} 1140 -430 0 1 {name=l58 lab=E1}
N 1140 -400 1220 -400 {lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1140 -370 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MS2G W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l61 lab=RANGE}
C {lab_pin.sym} 1420 -430 0 1 {name=l62 lab=E2}
N 1420 -400 1500 -400 {lab=VDD}
C {lab_pin.sym} 1500 -400 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1420 -370 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -400 0 0 {name=MS3G W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1660 -400 0 0 {name=l65 lab=RANGE}
C {lab_pin.sym} 1700 -430 0 1 {name=l66 lab=E3}
N 1700 -400 1780 -400 {lab=VDD}
C {lab_pin.sym} 1780 -400 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1700 -370 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -600 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -600 0 0 {name=l69 lab=RANGE}
C {lab_pin.sym} 1980 -630 0 1 {name=l70 lab=VDD}
N 1980 -600 2060 -600 {lab=VDD}
C {lab_pin.sym} 2060 -600 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1980 -570 0 1 {name=l72 lab=RANGEB}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -400 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -400 0 0 {name=l73 lab=RANGE}
C {lab_pin.sym} 1980 -430 0 1 {name=l74 lab=RANGEB}
N 1980 -400 2060 -400 {lab=VSS}
C {lab_pin.sym} 2060 -400 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1980 -370 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 -100 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l78 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 280 -100 0 0 {name=Q2a model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -100 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 300 -130 0 1 {name=l81 lab=C}
C {lab_pin.sym} 300 -70 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 560 -100 0 0 {name=Q2b model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -100 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 580 -130 0 1 {name=l84 lab=C}
C {lab_pin.sym} 580 -70 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 840 -100 0 0 {name=Q2c model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -100 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 860 -130 0 1 {name=l87 lab=C}
C {lab_pin.sym} 860 -70 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1120 -100 0 0 {name=Q2d model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -100 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1140 -130 0 1 {name=l90 lab=C}
C {lab_pin.sym} 1140 -70 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1400 -100 0 0 {name=Q2e model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1420 -130 0 1 {name=l93 lab=C}
C {lab_pin.sym} 1420 -70 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1680 -100 0 0 {name=Q2f model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 -100 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 -130 0 1 {name=l96 lab=C}
C {lab_pin.sym} 1700 -70 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1960 -100 0 0 {name=Q2g model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 -100 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1980 -130 0 1 {name=l99 lab=C}
C {lab_pin.sym} 1980 -70 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 2240 -100 0 0 {name=Q2h model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 2220 -100 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 2260 -130 0 1 {name=l102 lab=C}
C {lab_pin.sym} 2260 -70 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -800 0 0 {name=MA3 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 -800 0 0 {name=l104 lab=O1B}
C {lab_pin.sym} 2620 -830 0 1 {name=l105 lab=VDD}
N 2620 -800 2700 -800 {lab=VDD}
C {lab_pin.sym} 2700 -800 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 2620 -770 0 1 {name=l107 lab=O1B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 -800 0 0 {name=MA4 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2860 -800 0 0 {name=l108 lab=O1B}
C {lab_pin.sym} 2900 -830 0 1 {name=l109 lab=VDD}
N 2900 -800 2980 -800 {lab=VDD}
C {lab_pin.sym} 2980 -800 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 2900 -770 0 1 {name=l111 lab=O1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3160 -800 0 0 {name=MA6 W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 -800 0 0 {name=l112 lab=O1}
C {lab_pin.sym} 3180 -830 0 1 {name=l113 lab=VDD}
N 3180 -800 3260 -800 {lab=VDD}
C {lab_pin.sym} 3260 -800 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 3180 -770 0 1 {name=l115 lab=GR}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -600 0 0 {name=MA1 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -600 0 0 {name=l116 lab=D4}
C {lab_pin.sym} 2620 -630 0 1 {name=l117 lab=O1B}
N 2620 -600 2700 -600 {lab=VSS}
C {lab_pin.sym} 2700 -600 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2620 -570 0 1 {name=l119 lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -600 0 0 {name=MA2 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 -600 0 0 {name=l120 lab=D1}
C {lab_pin.sym} 2900 -630 0 1 {name=l121 lab=O1}
N 2900 -600 2980 -600 {lab=VSS}
C {lab_pin.sym} 2980 -600 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2900 -570 0 1 {name=l123 lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 2740 -400 0 0 {name=MA5 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -400 0 0 {name=l124 lab=NB}
C {lab_pin.sym} 2760 -430 0 1 {name=l125 lab=T2}
N 2760 -400 2840 -400 {lab=VSS}
C {lab_pin.sym} 2840 -400 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 2760 -370 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -400 0 0 {name=MA7 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 -400 0 0 {name=l128 lab=NB}
C {lab_pin.sym} 3180 -430 0 1 {name=l129 lab=GR}
N 3180 -400 3260 -400 {lab=VSS}
C {lab_pin.sym} 3260 -400 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 3180 -370 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 3440 -660 2 0 {name=RZ2 L=95 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3440 -690 0 1 {name=l132 lab=O1}
C {lab_pin.sym} 3460 -660 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 3440 -630 0 1 {name=l134 lab=O1Z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3440 -600 2 0 {name=CC2 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 3440 -570 0 1 {name=l135 lab=GR}
