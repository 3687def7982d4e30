.subckt opatrak_core VDD VSS VBN VCD VCU UPR UPG UPN_A UPI_A UPN_B UPI_B DNP_A DNI_A DNP_B DNI_B OUTU OUTD IDLE REP

* UP GROUP A
* Two units with joined drains; the switch pair steers them to a cascode on OUT or on IDLE.
* Junction areas and perimeters are those of the drawn fingers (layout/opatrak_core.tcl)
XMUA1 jua UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=13.05 as=19.575 pd=91.16 ps=136.74 $ 25 uA; L 3 for flicker and matching, lvt for the amplifier's reach at ss_cold
XMUA2 jua UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=13.05 as=19.575 pd=91.16 ps=136.74
XMUSOA1 suoa UPN_A jua VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two replica switches a path; standard PMOS at L 0.15 for 20 mV at 50 uA, half the lvt's drop
XMUSOA2 suoa UPN_A jua VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUSIA1 suia UPI_A jua VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUSIA2 suia UPI_A jua VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUCOA1 OUTU VCU suoa VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=5.22 as=6.525 pd=37.16 ps=46.45 $ two replica cascodes a path; L 0.8 for gain with 0.2 V across it at the top of the range
XMUCOA2 OUTU VCU suoa VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=5.22 as=6.525 pd=37.16 ps=46.45
XMUCIA1 IDLE VCU suia VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=5.22 as=6.525 pd=37.16 ps=46.45
XMUCIA2 IDLE VCU suia VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=5.22 as=6.525 pd=37.16 ps=46.45
* The off cascode's source is pushed below cut-off when its switch opens and returned
* when it closes, by the same charge, so no charge is drawn from the joined drain at turn-on
XCBUOA suoa UPI_A sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 12 fF at typical capacitance; 27 fF pushed the source below OUT at the top of the range, where the cascode then conducted backwards
XCBUIA suia UPN_A sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* UP GROUP B
XMUB1 jub UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=13.05 as=19.575 pd=91.16 ps=136.74
XMUB2 jub UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=13.05 as=19.575 pd=91.16 ps=136.74
XMUSOB1 suob UPN_B jub VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUSOB2 suob UPN_B jub VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUSIB1 suib UPI_B jub VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUSIB2 suib UPI_B jub VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUCOB1 OUTU VCU suob VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=5.22 as=6.525 pd=37.16 ps=46.45
XMUCOB2 OUTU VCU suob VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=5.22 as=6.525 pd=37.16 ps=46.45
XMUCIB1 IDLE VCU suib VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=5.22 as=6.525 pd=37.16 ps=46.45
XMUCIB2 IDLE VCU suib VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=5.22 as=6.525 pd=37.16 ps=46.45
XCBUOB suob UPI_B sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
XCBUIB suib UPN_B sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

* DN GROUP A
XMDA1 jda VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 25 uA; L 5 holds flicker at 1 MHz and brings sigma_Vt to 0.3 mV
XMDA2 jda VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDSOA1 sdoa DNP_A jda VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two replica switches a path, 10 mV at 50 uA
XMDSOA2 sdoa DNP_A jda VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDSIA1 sdia DNI_A jda VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDSIA2 sdia DNI_A jda VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDCOA1 OUTD VCD sdoa VSS sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=2.32 as=3.48 pd=16.58 ps=24.87 $ two replica cascodes a path; L 0.8 for gain with 0.15 V across it at the bottom of the range
XMDCOA2 OUTD VCD sdoa VSS sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=2.32 as=3.48 pd=16.58 ps=24.87
XMDCIA1 IDLE VCD sdia VSS sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=2.32 as=3.48 pd=16.58 ps=24.87
XMDCIA2 IDLE VCD sdia VSS sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=2.32 as=3.48 pd=16.58 ps=24.87
XCBDOA sdoa DNI_A sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 13 fF at typical capacitance: at 15 fF (UP at 13 fF) the extracted narrow-pulse gain read 111 uA at ss_cold, at 8 fF the schematic reads 88 uA at ff_hot
XCBDIA sdia DNP_A sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* DN GROUP B
XMDB1 jdb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDB2 jdb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDSOB1 sdob DNP_B jdb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDSOB2 sdob DNP_B jdb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDSIB1 sdib DNI_B jdb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDSIB2 sdib DNI_B jdb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDCOB1 OUTD VCD sdob VSS sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=2.32 as=3.48 pd=16.58 ps=24.87
XMDCOB2 OUTD VCD sdob VSS sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=2.32 as=3.48 pd=16.58 ps=24.87
XMDCIB1 IDLE VCD sdib VSS sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=2.32 as=3.48 pd=16.58 ps=24.87
XMDCIB2 IDLE VCD sdib VSS sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=2.32 as=3.48 pd=16.58 ps=24.87
XCBDOB sdob DNI_B sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCBDIB sdib DNP_B sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* REPLICA
* One unit of each side with one switch, held on, and one cascode, so that its densities are a group's
XMUR jur UPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=13.05 as=19.575 pd=91.16 ps=136.74
XMURS sur VSS jur VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMURC REP VCU sur VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.8 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMDR jdr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMDRS sdr VDD jdr VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDRC REP VCD sdr VSS sky130_fd_pr__nfet_01v8 w=16 l=0.8 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends opatrak_core
