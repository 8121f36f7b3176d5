* tacref top level, leaves from build/netlist
.subckt tacref VDD VSS EN RANGE TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUT
xloops VDD VSS EN RANGE TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUT G G GC4 GC4 tacref_loops
.ends

* the loops' amplifier outputs (GOTA, GREP) come out apart from what they drive, so benches can break them
.subckt tacref_loops VDD VSS EN RANGE TRIM3 TRIM2 TRIM1 TRIM0 VREF IOUT GOTA G GREP GC4
xcore VDD VSS G VCP NB A B C VREF IOUT RANGE GREP GC4 tacref_core
xota VDD VSS TB TA GOTA NB tacref_ota
xrnet A B C TA TB VSS TRIM3 TRIM2 TRIM1 TRIM0 VDD tacref_rnet
xrout VREF VSS tacref_rout
xbias VDD VSS EN G VCP NB tacref_bias
xsu VDD VSS EN G A tacref_startup

* estimated loads of the routing between the leaves, about 0.2 fF/um over a 150 um span; each drawn
* leaf's own wiring comes from its extraction, and the straps between them are not drawn yet
cwire_g G VSS 60f
cwire_vcp VCP VSS 30f
cwire_nb NB VSS 40f
cwire_a A VSS 30f
cwire_b B VSS 30f
cwire_c C VSS 20f
cwire_ta TA VSS 20f
cwire_tb TB VSS 20f
cwire_vref VREF VSS 20f
cwire_iout IOUT VSS 20f
.ends
