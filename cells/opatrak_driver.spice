* Opatrak switch driver: true and complement gate levels for the two steering pairs.
* Each side has the same three stages, so UP and DN see the same delay from their pins:
*   stage 1, an inverter that buffers the pin (it comes through 1 kohm from the PFD);
*   stage 2, an inverter beside an always-on transmission gate of about the same delay, so
*   the two phases cross mid-supply within 40 ps of each other at tt, ss_cold and ff_hot;
*   stage 3, the output inverters; the same small pair on both sides, which gave the least
*   net charge of the sizes tried (see the design notes).
* UPN and DNP close the output switches while UP or DN is high; UPI and DNI close the
* idle switches otherwise. UPN = not UP, UPI = UP, DNP = DN, DNI = not DN.
.subckt opatrak_driver VDD VSS UP DN UPN_A UPI_A UPN_B UPI_B DNP_A DNI_A DNP_B DNI_B

* UP SIDE
XUA1 ua UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small, so the 1 kohm pin resistor and this gate make a few ps
XUA2 ua UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for equal rise and fall
XUB1 ub ua VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stage 2 inverter, the true phase
XUB2 ub ua VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XUT1 ua VDD uc VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ always-on gate with the inverter's delay, the complement phase
XUT2 ua VSS uc VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Stage 3 on this side drives the 10/0.35 PMOS switches. Wider pairs here (up to 2.6/5.2) gave
* sharper UP edges than DN ones and raised the net charge at tt from 1.5 to 4.2 fC (vpos = 0.5,
* with the UP cascodes of 36/0.4 of that time).
XUO1A UPN_A ub VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the output switch; smallest ratioed pair, as above
XUO1B UPN_B ub VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XUO2A UPN_A ub VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XUO2B UPN_B ub VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XUI1A UPI_A uc VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the 10/0.35 idle switch
XUI1B UPI_B uc VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XUI2A UPI_A uc VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XUI2B UPI_B uc VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* DN SIDE
XDA1 da DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as the UP side
XDA2 da DN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDB1 db da VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDB2 db da VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDT1 da VDD dc VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDT2 da VSS dc VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDO1A DNI_A db VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the 3/0.15 idle switch
XDO1B DNI_B db VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDO2A DNI_A db VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDO2B DNI_B db VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDP1A DNP_A dc VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the 3/0.15 output switch
XDP1B DNP_B dc VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XDP2A DNP_A dc VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDP2B DNP_B dc VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends opatrak_driver
