.subckt opatrak_bias VDD VSS IREF VBN VCN VCP VBPA VDIO VCU VCD

* REFERENCE BRANCH
* IREF is also the amplifiers' NMOS line, 1.25 uA per um of width at L = 5
XMNR nref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L 5 for flicker and matching, V_ov 0.26 V at 125 C
XMNRC IREF VCN nref VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.4 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ the core cascodes' W/L and L, so nref sits at their V_DS

* CASCODE GATE LINES
XMCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter density: V_GS + V_ov, so the sources keep V_ov plus about 80 mV
XMPCN VCN VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=3 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 20 uA into the VCN diode
XMNCP VCP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA out of the VCP diode
XMPCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2.4 times the UP unit's current density: with OUT at VDD - 0.5 V, unit and cascode each keep about their V_dsat at every corner (design notes, Cascode bias at the top of the range)

* CORE CASCODE LINES
* VCU comes from a replica of the UP stack: a diode at the cascodes' type, L and density on
* a device of the units' type and L with its gate on the diode's, whose V_SD is then set
* by the leg current whether it is in triode or not. The single VCD diode already keeps
* the DN stack saturated. The lines are filtered like VBN, since noise on a cascode gate
* reaches OUT through the units' output conductance.
XMTCU vcut vcud VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ wider puts the UP units nearer their knee when cold: at 18 um the replica loop's crossover fell to 2.0 MHz at ss_cold, OUT at VDD - 0.5 V
XMPCU vcud vcud vcut VDD sky130_fd_pr__pfet_01v8_lvt w=28.8 l=0.8 ad=8.352 as=8.352 pd=58.18 ps=58.18 $ the UP cascodes' density at 20 uA
XMNCU vcud IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA
XRCU vcud VCU VSS sky130_fd_pr__res_high_po w=0.69 l=211 $ 100 kohm
XCCU1 VDD VCU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 2 x 10 pF, 80 kHz with XRCU
XCCU2 VDD VCU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMNCD vcdd vcdd VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.8 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ L of the DN cascodes
XMPCD vcdd VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=3 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 20 uA
XRCD vcdd VCD VSS sky130_fd_pr__res_high_po w=0.69 l=211 $ 100 kohm
XCCD1 VSS VCD VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 2 x 10 pF
XCCD2 VSS VCD VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

* PMOS SOURCE LINE FOR THE AMPLIFIERS
XMNBP VBPA IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA
XMPBP VBPA VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=3 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ UP unit density, 3.6 um per uA at L = 3

* CLAMP CENTRE
XMNDIO VDIO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one DN unit, 25 uA
XMPDIO VDIO VDIO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ one UP unit as a diode: the gate voltage that carries 25 uA

* VBN FILTER
XRBN IREF VBN VSS sky130_fd_pr__res_high_po w=0.69 l=211 $ 100 kohm, small R for its own noise
XMBN1 IREF IREF VBN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass above about 0.5 V, at start-up only; a native one conducts at 0 V and adds its channel noise
XMBN2 VBN VBN IREF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the other direction
XCBN1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ C_BN, 4 x 10 pF of gate in inversion
XCBN2 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCBN3 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCBN4 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends opatrak_bias
