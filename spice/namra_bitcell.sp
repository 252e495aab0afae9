* namra_bitcell: single-bit-line simultaneous read-and-write 6T cell

.subckt namra_bitcell WWL RWL WBL RBL VDD VSS

* write port
* MN1 long for low Vt. 2.4 um wide because the write 1 at fs is set by how fast n1 nears its
* ceiling: a lone cell writes in 5.3 ns against 6.5 ns at 1.2 um (bench pulses on one row, fs).
XMN1 n1 WWL WBL VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* MN3 source on WWL; L=1 trades ratio current (25 uA at tt) against gate coupling onto n2
XMN3 n1 n2 WWL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MP1 weak so MN1 wins a write 0
XMP1 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* n2 inverter
* MN4 wide: near threshold its current sets the write-1 time (35 nA/um at VGS 0.6 V, fs gm/ID table)
XMN4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MP2 long and narrow pulls the trip down
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read port
XMN2 RBL RWL n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends namra_bitcell
