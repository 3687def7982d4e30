.subckt opatrak_replica_amp VDD VSS VBNA VBPA VCN VCP VDIO REPS OUT REP UPR

* INPUT PAIR
XMT tail VBNA VSS VSS sky130_fd_pr__nfet_01v8 w=1.82 l=5 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ 2 uA, W trimmed for the narrow-width shift
XMIP fa REPS tail VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native, so the pair works from 0.5 V up
XMIN fb OUT tail VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw_tail tail VSS 20f

* FOLDING BRANCHES
XMSA fa VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=3 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 3.4 uA, so a branch keeps 1.4 uA with the pair fully steered
XMSB fb VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=3 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMCA dl vcx fa VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for a low V_DS,sat, L 2 against DIBL
XMCB jb vcx fb VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Cw_fa fa VSS 20f
Cw_fb fb VSS 20f

* FOLD CASCODE BIAS
* VCP leaves the fold nodes up to 0.42 V below VDD at ff 125 C, and UPR sits only 0.43 V below VDD
* there, so XMCB would have no room. The cascodes take their own gate, one I*R plus one cascode V_SG below VDD.
XRX VDD nx VSS sky130_fd_pr__res_high_po w=0.69 l=530 $ 250 kohm, fold nodes 0.23 V below VDD
XMPX vcx vcx nx VDD sky130_fd_pr__pfet_01v8_lvt w=15.4 l=2 ad=4.466 as=4.466 pd=31.38 ps=31.38 $ cascode density at 1 uA
XMNX1 vcx VBNA nx1 VSS sky130_fd_pr__nfet_01v8 w=1.82 l=5 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ two in series for 1 uA
XMNX2 nx1 VBNA VSS VSS sky130_fd_pr__nfet_01v8 w=1.82 l=5 ad=0.5278 as=0.5278 pd=4.22 ps=4.22
Cw_vcx vcx VSS 20f

* MIRROR
XMNA na dl VSS VSS sky130_fd_pr__nfet_01v8 w=2.08 l=5 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XMNCA dl VCN na VSS sky130_fd_pr__nfet_01v8 w=2.08 l=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XMNB nb dl VSS VSS sky130_fd_pr__nfet_01v8 w=2.08 l=5 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XMNCB kb VCN nb VSS sky130_fd_pr__nfet_01v8 w=2.08 l=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
Cw_dl dl VSS 20f

* OUTPUT CATCHES
* Each catch sits in series with one output branch, so it draws nothing of its own. When UPR reaches its
* end of the window the catch saturates and holds its branch to the other branch's minimum, 1.4 uA.
XMKN jb vgcn UPR VSS sky130_fd_pr__nfet_03v3_nvt w=12 l=0.9 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ native, so its gate stays below VDD at ff 125 C
XMKP kb vgc UPR UPR sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ wide and L 1.5 for a low V_SG, so vgc stays 76 mV above VSS at sf -40 C (probe window_op)

* WINDOW REFERENCE
* XMRS pushes 1 uA into VDIO through XRH and XMRP takes about as much back out through XRL, so VDIO carries almost no net current.
* The lower edge comes mostly from XRL, with XMRP at the catch's density. Keep XMKP and XMRP short and wide:
* at 1.62 V and -40 C an L 3 pair would need vgc below VSS, and the catch would then hold UPR at VDIO.
XMRS vgcn VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 uA
XMRN vgcn vgcn vh VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of XMKN, so the diode keeps some V_DS at ff 125 C
XRH vh VDIO VSS sky130_fd_pr__res_high_po w=0.69 l=65 $ 31 kohm, the native ratio adds the rest of the upper edge
XRL VDIO vrl VSS sky130_fd_pr__res_high_po w=0.69 l=98 $ 47 kohm, about 38 mV of the lower edge; at 31 kohm the catch held UPR at ss_cold with resistors low and REP sat 10 mV off OUT
XMRP vgc vgc vrl vrl sky130_fd_pr__pfet_01v8_lvt w=140 l=1.5 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ the catch's density at 1.4 uA
XMLS vlb VBPA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.39 uA
XMLD vlb vlb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB vgc vlb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8.4 l=2 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 0.81 uA; lvt, since vgc falls to 0.076 V at sf -40 C
Cw_vgcn vgcn VSS 20f
Cw_vgc vgc VSS 20f

* COMPENSATION
XCC REP UPR sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ C_C 1.1 pF

.ends opatrak_replica_amp
