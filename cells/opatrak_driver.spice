.subckt opatrak_driver VDD VSS UP DN SEL UPN_A UPI_A UPN_B UPI_B DNP_A DNI_A DNP_B DNI_B

* UP SIDE
* The idle phase passes an always-on gate and one inverter, the output phase two inverters.
* Their mean delays (rise and fall) were matched within 5 ps of each other from ss_cold to
* ff_hot when the sizes were searched (design notes, switch driver).
* A pair whose mean delays part moves that side's charge per pulse by 0.35 to 0.45 fC for
* every picosecond, so the two phases are matched in mean delay, not edge by edge.

* Idle phase
XUG1 UP VDD up_pass VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ the gate's delay stands in for XUB
XUG2 UP VSS up_pass VDD sky130_fd_pr__pfet_01v8 w=2.14 l=0.15 ad=0.6206 as=0.6206 pd=4.86 ps=4.86 $ with XUG1, sets the phase's mean delay
XUA1 up_idle_in up_pass VSS VSS sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 ad=0.7772 as=0.7772 pd=5.94 ps=5.94 $ drives both UPI inverters
XUA2 up_idle_in up_pass VDD VDD sky130_fd_pr__pfet_01v8 w=5.38 l=0.15 ad=1.5602 as=1.5602 pd=11.34 ps=11.34

* Output phase
XUB1 up_split UP VSS VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ small, to spare the pin
XUB2 up_split UP VDD VDD sky130_fd_pr__pfet_01v8 w=2.05 l=0.15 ad=0.5945 as=0.5945 pd=4.68 ps=4.68
XUC1 up_out_in up_split VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ drives both UPN inverters
XUC2 up_out_in up_split VDD VDD sky130_fd_pr__pfet_01v8 w=5.09 l=0.15 ad=1.4761 as=1.4761 pd=10.76 ps=10.76

* Output stage, group A
* Each line has a series device on its edge at the start of a pulse (a footer under the NMOS
* of UPN and DNI, a header over the PMOS of UPI and DNP) and a minimum-width holder at its
* idle level. Group B switches them with SEL, group A has them tied on and off, so that both
* groups load and delay alike. The edges that end a pulse stay direct on both sides.
* With the series devices in place, this stage and the inverters that drive it were sized
* again so that the pin-to-current delays of 300 ps pulses stay within 1 ps of the driver
* without them, at tt, ss_cold and ff_hot (design notes, second current).
* Each UP line fell in about 46 ps and rose in about 82 ps (tt) when sized. A falling line
* closes its switch, so the closing path leads the opening one by 10 to 26 ps at mid-supply.
XUN1A UPN_A up_out_in upn_a_rail VSS sky130_fd_pr__nfet_01v8 w=6.81 l=0.15 ad=1.9749 as=1.9749 pd=14.2 ps=14.2 $ with XUN3A in series, the stronger of the pair, for the fast fall
XUN2A UPN_A up_out_in VDD VDD sky130_fd_pr__pfet_01v8 w=6.71 l=0.15 ad=1.9459 as=1.9459 pd=14 ps=14
XUN3A upn_a_rail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 8 times XUN1A: alone it delayed the fall by 1.2 to 1.4 ps
XUN4A UPN_A VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tied off, so that group A carries group B's holder load
XUN5A upn_a_rail VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tied off, as XUN5B
XUI1A UPI_A up_idle_in VSS VSS sky130_fd_pr__nfet_01v8 w=6.05 l=0.15 ad=1.7545 as=1.7545 pd=12.68 ps=12.68 $ narrower than XUN1A, to offset XUI2A's width on up_idle_in
XUI2A UPI_A up_idle_in upi_a_rail VDD sky130_fd_pr__pfet_01v8 w=7.05 l=0.15 ad=2.0445 as=2.0445 pd=14.68 ps=14.68 $ widened for its header's drop
XUI3A upi_a_rail VSS VDD VDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ 20 times XUI2A, since this slow rise suffers most: at 4 times it came 18 ps late at ss_cold, at 16 times 5 ps
XUI4A UPI_A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tied off, for group B's holder load
XUI5A upi_a_rail VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tied off, as XUI5B

* Output stage, group B
XUN1B UPN_B up_out_in upn_b_rail VSS sky130_fd_pr__nfet_01v8 w=6.81 l=0.15 ad=1.9749 as=1.9749 pd=14.2 ps=14.2
XUN2B UPN_B up_out_in VDD VDD sky130_fd_pr__pfet_01v8 w=6.71 l=0.15 ad=1.9459 as=1.9459 pd=14 ps=14
XUN3B upn_b_rail sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ as XUN3A, off with SEL high
XUN4B UPN_B sel_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds UPN_B high with SEL high; minimum width, since each fF on a line moves its edges
XUN5B upn_b_rail sel_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the rail to VDD with SEL high, since with UP low it is left floating and the operating point failed at ss_cold
XUI1B UPI_B up_idle_in VSS VSS sky130_fd_pr__nfet_01v8 w=6.05 l=0.15 ad=1.7545 as=1.7545 pd=12.68 ps=12.68
XUI2B UPI_B up_idle_in upi_b_rail VDD sky130_fd_pr__pfet_01v8 w=7.05 l=0.15 ad=2.0445 as=2.0445 pd=14.68 ps=14.68
XUI3B upi_b_rail sel_on VDD VDD sky130_fd_pr__pfet_01v8 w=140 l=0.15 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ as XUI3A, off with SEL high
XUI4B UPI_B sel_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds UPI_B low with SEL high; minimum width
XUI5B upi_b_rail sel_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the rail to VSS with SEL high, as XUN5B

* DN SIDE
* The same two phases, with the roles swapped: the gate and one inverter make DNP, the two
* inverters DNI. When sized, the DN current fell 9 to 30 ps later after its idle line than
* the UP current did after its own, so DNI rises 11 to 22 ps ahead of UPI's fall.

* Output phase
XDG1 DN VDD dn_pass VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the gate's delay stands in for XDB
XDG2 DN VSS dn_pass VDD sky130_fd_pr__pfet_01v8 w=3.02 l=0.15 ad=0.8758 as=0.8758 pd=6.62 ps=6.62
XDA1 dn_out_in dn_pass VSS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=0.15 ad=0.6612 as=0.6612 pd=5.14 ps=5.14 $ drives both DNP inverters
XDA2 dn_out_in dn_pass VDD VDD sky130_fd_pr__pfet_01v8 w=8.41 l=0.15 ad=2.4389 as=2.4389 pd=17.4 ps=17.4

* Idle phase
XDB1 dn_split DN VSS VSS sky130_fd_pr__nfet_01v8 w=1.57 l=0.15 ad=0.4553 as=0.4553 pd=3.72 ps=3.72 $ small, to spare the pin
XDB2 dn_split DN VDD VDD sky130_fd_pr__pfet_01v8 w=4.36 l=0.15 ad=1.2644 as=1.2644 pd=9.3 ps=9.3
XDC1 dn_idle_in dn_split VSS VSS sky130_fd_pr__nfet_01v8 w=3.04 l=0.15 ad=0.8816 as=0.8816 pd=6.66 ps=6.66 $ drives both DNI inverters
XDC2 dn_idle_in dn_split VDD VDD sky130_fd_pr__pfet_01v8 w=8.02 l=0.15 ad=2.3258 as=2.3258 pd=16.62 ps=16.62

* Output stage, group A
* Mirror of the UP stage: a rising DN line closes its switch, so the rise is the fast edge
* (46 to 52 ps against about 81 ps at tt when sized), and the closing path leads by 10 to
* 30 ps. The NMOS stays small, since its fall opens the DN OUT path: at 2.4 um the net
* charge of 300 ps pulses at ff_hot, vpos 0, rose from 6.55 fC to 8.69 fC (design notes).
XDP1A DNP_A dn_out_in VSS VSS sky130_fd_pr__nfet_01v8 w=1.82 l=0.15 ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XDP2A DNP_A dn_out_in dnp_a_rail VDD sky130_fd_pr__pfet_01v8 w=13.53 l=0.15 ad=3.9237 as=3.9237 pd=27.64 ps=27.64 $ with XDP3A in series, 3 times the NMOS's current, for the fast rise
XDP3A dnp_a_rail VSS VDD VDD sky130_fd_pr__pfet_01v8 w=112 l=0.15 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 8 times XDP2A: alone it delayed the rise by 1 to 3 ps
XDP4A DNP_A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tied off, for group B's holder load
XDP5A dnp_a_rail VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tied off, as XDP5B
XDI1A DNI_A dn_idle_in dni_a_rail VSS sky130_fd_pr__nfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ widened for its footer's drop
XDI2A DNI_A dn_idle_in VDD VDD sky130_fd_pr__pfet_01v8 w=13.85 l=0.15 ad=4.0165 as=4.0165 pd=28.28 ps=28.28
XDI3A dni_a_rail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 7.4 times XDI1A: at 4 times the fall came 8 to 10 ps late before XDI1A was widened
XDI4A DNI_A VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tied off, for group B's holder load
XDI5A dni_a_rail VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tied off, as XDI5B

* Output stage, group B
XDP1B DNP_B dn_out_in VSS VSS sky130_fd_pr__nfet_01v8 w=1.82 l=0.15 ad=0.5278 as=0.5278 pd=4.22 ps=4.22
XDP2B DNP_B dn_out_in dnp_b_rail VDD sky130_fd_pr__pfet_01v8 w=13.53 l=0.15 ad=3.9237 as=3.9237 pd=27.64 ps=27.64
XDP3B dnp_b_rail sel_on VDD VDD sky130_fd_pr__pfet_01v8 w=112 l=0.15 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ as XDP3A, off with SEL high
XDP4B DNP_B sel_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds DNP_B low with SEL high; minimum width
XDP5B dnp_b_rail sel_on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the rail to VSS with SEL high, as XUN5B
XDI1B DNI_B dn_idle_in dni_b_rail VSS sky130_fd_pr__nfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46
XDI2B DNI_B dn_idle_in VDD VDD sky130_fd_pr__pfet_01v8 w=13.85 l=0.15 ad=4.0165 as=4.0165 pd=28.28 ps=28.28
XDI3B dni_b_rail sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ as XDI3A, off with SEL high
XDI4B DNI_B sel_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds DNI_B high with SEL high; minimum width
XDI5B dni_b_rail sel_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the rail to VDD with SEL high, as XUN5B

* CURRENT SELECT
* SEL high holds group B of each side on IDLE, for 50 uA. The pin sees one small inverter.
XSB1 sel_b SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, to spare the pin; drives 66 um of footers
XSB2 sel_b SEL VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSC1 sel_on sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 252 um of headers
XSC2 sel_on sel_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends opatrak_driver
