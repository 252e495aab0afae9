* extracted array excerpt for the RBL wire parser
.subckt namra_array RBL0 RBL1 RWL0 VDD VSS
X52 xr0c0_n2 RWL0 RBL0 VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
Cw0 RBL0 RBL1 1.0e-15
Cw1 RBL0 RWL0 2.5f
C2 RBL1 VSS 4e-15
.ends
