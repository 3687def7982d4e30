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
XUA1 up_idle_in up_pass VSS VSS sky130_fd_pr__nfet_01v8 w=2.77 l=0.15 ad=0.8033 as=0.8033 pd=6.12 ps=6.12 $ drives both UPI inverters
XUA2 up_idle_in up_pass VDD VDD sky130_fd_pr__pfet_01v8 w=5.51 l=0.15 ad=1.5979 as=1.5979 pd=11.6 ps=11.6

* Output phase
XUB1 up_split UP VSS VSS sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ small, to spare the pin
XUB2 up_split UP VDD VDD sky130_fd_pr__pfet_01v8 w=2.05 l=0.15 ad=0.5945 as=0.5945 pd=4.68 ps=4.68
XUC1 up_out_in up_split VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ drives both UPN inverters
XUC2 up_out_in up_split VDD VDD sky130_fd_pr__pfet_01v8 w=5.05 l=0.15 ad=1.4645 as=1.4645 pd=10.68 ps=10.68

* Output stage, group A
* Each UP line fell in about 46 ps and rose in about 82 ps (tt) when sized. A falling line
* closes its switch, so the closing path leads the opening one by 10 to 26 ps at mid-supply.
XUN1A UPN_A up_out_in VSS VSS sky130_fd_pr__nfet_01v8 w=6.45 l=0.15 ad=1.8705 as=1.8705 pd=13.48 ps=13.48 $ 2.4 times the PMOS's current, for the fast fall
XUN2A UPN_A up_out_in VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XUI1A UPI_A up_idle_in VSS VSS sky130_fd_pr__nfet_01v8 w=6.45 l=0.15 ad=1.8705 as=1.8705 pd=13.48 ps=13.48
XUI2A UPI_A up_idle_in VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Output stage, group B
XUN1B UPN_B up_out_in VSS VSS sky130_fd_pr__nfet_01v8 w=6.45 l=0.15 ad=1.8705 as=1.8705 pd=13.48 ps=13.48
XUN2B UPN_B up_out_in VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XUI1B UPI_B up_idle_in VSS VSS sky130_fd_pr__nfet_01v8 w=6.45 l=0.15 ad=1.8705 as=1.8705 pd=13.48 ps=13.48
XUI2B UPI_B up_idle_in VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* DN SIDE
* The same two phases, with the roles swapped: the gate and one inverter make DNP, the two
* inverters DNI. When sized, the DN current fell 9 to 30 ps later after its idle line than
* the UP current did after its own, so DNI rises 11 to 22 ps ahead of UPI's fall.

* Output phase
XDG1 DN VDD dn_pass VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the gate's delay stands in for XDB
XDG2 DN VSS dn_pass VDD sky130_fd_pr__pfet_01v8 w=3.02 l=0.15 ad=0.8758 as=0.8758 pd=6.62 ps=6.62
XDA1 dn_out_in dn_pass VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ drives both DNP inverters
XDA2 dn_out_in dn_pass VDD VDD sky130_fd_pr__pfet_01v8 w=8.9 l=0.15 ad=2.581 as=2.581 pd=18.38 ps=18.38

* Idle phase
XDB1 dn_split DN VSS VSS sky130_fd_pr__nfet_01v8 w=1.57 l=0.15 ad=0.4553 as=0.4553 pd=3.72 ps=3.72 $ small, to spare the pin
XDB2 dn_split DN VDD VDD sky130_fd_pr__pfet_01v8 w=4.36 l=0.15 ad=1.2644 as=1.2644 pd=9.3 ps=9.3
XDC1 dn_idle_in dn_split VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives both DNI inverters
XDC2 dn_idle_in dn_split VDD VDD sky130_fd_pr__pfet_01v8 w=7.99 l=0.15 ad=2.3171 as=2.3171 pd=16.56 ps=16.56

* Output stage, group A
* Mirror of the UP stage: a rising DN line closes its switch, so the rise is the fast edge
* (46 to 52 ps against about 81 ps at tt when sized), and the closing path leads by 10 to
* 30 ps. The NMOS stays small, since its fall opens the DN OUT path: at 2.4 um the net
* charge of 300 ps pulses at ff_hot, vpos 0, rose from 6.55 fC to 8.69 fC (design notes).
XDP1A DNP_A dn_out_in VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XDP2A DNP_A dn_out_in VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 3 times the NMOS's current, for the fast rise
XDI1A DNI_A dn_idle_in VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XDI2A DNI_A dn_idle_in VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Output stage, group B
XDP1B DNP_B dn_out_in VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XDP2B DNP_B dn_out_in VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDI1B DNI_B dn_idle_in VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XDI2B DNI_B dn_idle_in VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

.ends opatrak_driver
