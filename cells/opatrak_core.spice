.subckt opatrak_core VDD VSS VBN VCN VCP UPR UPG UPN_A UPI_A UPN_B UPI_B DNP_A DNI_A DNP_B DNI_B OUTU OUTD IDLE REP

* UP GROUP A
* Two units with joined drains; the switch pair steers them to a cascode on OUT or on IDLE
XMUA1 jua UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 25 uA; L 3 for flicker and matching, lvt for the amplifier's reach at ss_cold
XMUA2 jua UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMUSOA suoa UPN_A jua VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ triode, 20 mV at 50 uA
XMUSIA suia UPI_A jua VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUCOA OUTU VCP suoa VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.4 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ holds suoa whatever OUT does
XMUCIA IDLE VCP suia VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.4 ad=10.44 as=10.44 pd=72.58 ps=72.58

* UP GROUP B
XMUB1 jub UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMUB2 jub UPG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMUSOB suob UPN_B jub VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUSIB suib UPI_B jub VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUCOB OUTU VCP suob VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMUCIB IDLE VCP suib VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.4 ad=10.44 as=10.44 pd=72.58 ps=72.58

* DN GROUP A
XMDA1 jda VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 25 uA; L 5 for flicker and matching
XMDA2 jda VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDSOA sdoa DNP_A jda VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ triode, 20 mV at 50 uA
XMDSIA sdia DNI_A jda VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDCOA OUTD VCN sdoa VSS sky130_fd_pr__nfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds sdoa whatever OUT does
XMDCIA IDLE VCN sdia VSS sky130_fd_pr__nfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DN GROUP B
XMDB1 jdb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDB2 jdb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDSOB sdob DNP_B jdb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDSIB sdib DNI_B jdb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDCOB OUTD VCN sdob VSS sky130_fd_pr__nfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDCIB IDLE VCN sdib VSS sky130_fd_pr__nfet_01v8 w=16 l=0.4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* REPLICA
* One unit of each side, its switch held on and its cascode at half a group's width, so
* that its densities are a group's
XMUR jur UPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=3 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMURS sur VSS jur VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMURC REP VCP sur VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMDR jdr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMDRS sdr VDD jdr VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMDRC REP VCN sdr VSS sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends opatrak_core
