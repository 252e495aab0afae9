* namra_ref8t: 8T two-port cell, the area reference for namra_bitcell

.subckt namra_ref8t WBL WBLB RBL WWL RWL VDD VSS

* Whole words are written, so no cell sees a half-selected write and the pull-downs need no ratio
* over the access devices. The reads go through their own stack and never load q or qb.

* q inverter
* minimum, loses to access
XPU1 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, no read disturb
XPD1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* qb inverter
* minimum, loses to access
XPU2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, no read disturb
XPD2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* write port
* minimum, overpowers the pull-up
XPG1 q WWL WBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum, overpowers the pull-up
XPG2 qb WWL WBLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read port
* same as namra_bitcell MN2
XRPG RBL RWL x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26
* matches the read access
XRPD x qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42

.ends namra_ref8t

* two rows and two columns placed as namra_array places its cells, for DRC and LVS of shared edges
.subckt namra_ref8t_tile WBL0 WBLB0 RBL0 WBL1 WBLB1 RBL1 WWL0 RWL0 WWL1 RWL1 VDD VSS
Xr0c0 WBL0 WBLB0 RBL0 WWL0 RWL0 VDD VSS namra_ref8t
Xr0c1 WBL1 WBLB1 RBL1 WWL0 RWL0 VDD VSS namra_ref8t
Xr1c0 WBL0 WBLB0 RBL0 WWL1 RWL1 VDD VSS namra_ref8t
Xr1c1 WBL1 WBLB1 RBL1 WWL1 RWL1 VDD VSS namra_ref8t
.ends namra_ref8t_tile
