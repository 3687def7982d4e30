.subckt opatrak_driver VDD VSS UP DN UPN_A UPI_A UPN_B UPI_B DNP_A DNI_A DNP_B DNI_B

* UP SIDE
* Two branches from the pin, each three stages: an always-on transmission gate and two
* inverters for the IDLE-path gates (UPI = UP), three inverters for the OUT-path gates
* (UPN = not UP). The gate stands in for an inverter's delay so that both phases cross
* together. Ratios were searched by simulation at tt, ss_cold and ff_hot for the least
* skew and net charge with both paths overlapping at each edge (design notes).
XUGN UP VDD ug VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ always on, with the PMOS beside it about one inverter's delay
XUGP UP VSS ug VDD sky130_fd_pr__pfet_01v8 w=2.09 l=0.15 ad=0.6061 as=0.6061 pd=4.76 ps=4.76
XUAN ua ug VSS VSS sky130_fd_pr__nfet_01v8 w=2.73 l=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04 $ IDLE-branch middle stage, sized up for the output pair's load
XUAP ua ug VDD VDD sky130_fd_pr__pfet_01v8 w=5.74 l=0.15 ad=1.6646 as=1.6646 pd=12.06 ps=12.06
XUBN ub UP VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ OUT-branch first stage, small, so the 1 kohm pin resistor sees little load
XUBP ub UP VDD VDD sky130_fd_pr__pfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54
XUCN uc ub VSS VSS sky130_fd_pr__nfet_01v8 w=2.73 l=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04 $ OUT-branch middle stage
XUCP uc ub VDD VDD sky130_fd_pr__pfet_01v8 w=5.74 l=0.15 ad=1.6646 as=1.6646 pd=12.06 ps=12.06

* DN SIDE
* The same two branches: DNP = DN through the gate and two inverters, DNI = not DN.
XDGN DN VDD dg VSS sky130_fd_pr__nfet_01v8 w=1.47 l=0.15 ad=0.4263 as=0.4263 pd=3.52 ps=3.52 $ wider than UP's, since the DN switch gates turn on at a lower level
XDGP DN VSS dg VDD sky130_fd_pr__pfet_01v8 w=3.14 l=0.15 ad=0.9106 as=0.9106 pd=6.86 ps=6.86
XDAN da dg VSS VSS sky130_fd_pr__nfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
XDAP da dg VDD VDD sky130_fd_pr__pfet_01v8 w=8.86 l=0.15 ad=2.5694 as=2.5694 pd=18.3 ps=18.3 $ strong pull-up: DNP closes the DN OUT path on the rising edge
XDBN db DN VSS VSS sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
XDBP db DN VDD VDD sky130_fd_pr__pfet_01v8 w=4.45 l=0.15 ad=1.2905 as=1.2905 pd=9.48 ps=9.48
XDCN dc db VSS VSS sky130_fd_pr__nfet_01v8 w=2.96 l=0.15 ad=0.8584 as=0.8584 pd=6.5 ps=6.5
XDCP dc db VDD VDD sky130_fd_pr__pfet_01v8 w=8.86 l=0.15 ad=2.5694 as=2.5694 pd=18.3 ps=18.3

* OUTPUT STAGES
* One pair for each gate line of each group, so a later select can hold group B on IDLE
* with the same load on every line. Each drives two switches, a bootstrap MIM and its wire.
XUNAN UPN_A uc VSS VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 $ UPN falls to close the UP OUT path
XUNAP UPN_A uc VDD VDD sky130_fd_pr__pfet_01v8 w=8.39 l=0.15 ad=2.4331 as=2.4331 pd=17.36 ps=17.36
XUIAN UPI_A ua VSS VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
XUIAP UPI_A ua VDD VDD sky130_fd_pr__pfet_01v8 w=8.39 l=0.15 ad=2.4331 as=2.4331 pd=17.36 ps=17.36
XDPAN DNP_A da VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ DNP rises to close the DN OUT path; a weak pull-down opens it late, so the paths overlap
XDPAP DNP_A da VDD VDD sky130_fd_pr__pfet_01v8 w=12.81 l=0.15 ad=3.7149 as=3.7149 pd=26.2 ps=26.2
XDIAN DNI_A dc VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XDIAP DNI_A dc VDD VDD sky130_fd_pr__pfet_01v8 w=12.81 l=0.15 ad=3.7149 as=3.7149 pd=26.2 ps=26.2
XUNBN UPN_B uc VSS VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
XUNBP UPN_B uc VDD VDD sky130_fd_pr__pfet_01v8 w=8.39 l=0.15 ad=2.4331 as=2.4331 pd=17.36 ps=17.36
XUIBN UPI_B ua VSS VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54
XUIBP UPI_B ua VDD VDD sky130_fd_pr__pfet_01v8 w=8.39 l=0.15 ad=2.4331 as=2.4331 pd=17.36 ps=17.36
XDPBN DNP_B da VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XDPBP DNP_B da VDD VDD sky130_fd_pr__pfet_01v8 w=12.81 l=0.15 ad=3.7149 as=3.7149 pd=26.2 ps=26.2
XDIBN DNI_B dc VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XDIBP DNI_B dc VDD VDD sky130_fd_pr__pfet_01v8 w=12.81 l=0.15 ad=3.7149 as=3.7149 pd=26.2 ps=26.2

.ends opatrak_driver
