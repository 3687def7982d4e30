.subckt opatrak_filter VDD VSS UPR UPG IDLE

* UPG FILTER
* 100 kohm and 60 pF put the corner near 27 kHz, so the replica's own noise reaches OUT 37 times smaller at 1 MHz
XRUP UPR UPG VSS sky130_fd_pr__res_high_po w=0.69 l=211
XMBU1 UPR UPR UPG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass above about 0.5 V, at start-up only
XMBU2 UPG UPG UPR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCUP1 VDD UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ C_UP, 6 x 10 pF of lvt gate, inverted over the whole UPG range
XCUP2 VDD UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCUP3 VDD UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCUP4 VDD UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCUP5 VDD UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCUP6 VDD UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

* IDLE RESERVOIR
XCIDLE IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=72 l=72 $ C_IDLE 10.4 pF, holds IDLE within 20 mV while it gives 100 uA for 2 ns

.ends opatrak_filter
