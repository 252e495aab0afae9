* namra_bitcell: single-bit-line simultaneous read-and-write 6T cell

.subckt namra_bitcell WWL RWL WBL RBL VDD VSS

* write port
* MN1 long for low Vt. 2.4 um wide because the write 1 at fs is set by how fast n1 nears its
* ceiling: a lone cell writes in 5.3 ns against 6.5 ns at 1.2 um (bench pulses on one row, fs).
XMN1 n1 WWL WBL VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* MN3 source on WWL; L=1 trades ratio current (25 uA at tt) against gate coupling onto n2
XMN3 n1 n2 WWL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MP1 short: its gate is the largest load on n2, and once n2 starts to fall it lifts n1. At 0.3 um
* the loaded row writes at fs in 8.3 ns against 13.0 ns at 1 um (extracted row), and MN1 still wins
* the write 0.
XMP1 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* n2 inverter
* MN4: near threshold its current sets the write-1 time. Two fingers of 2.4 um as drawn, since
* the kit bins by finger width (fs, 0 C, VGS 0.6 V: 84 nA/um against 47 nA/um at 1.2 um). Two
* fingers with n2 on the shared middle diffusion write a row 1.2 times faster than three, whose
* extra n2 junction and n1 gate load outweigh their current (bench pulses on one row, fs).
XMN4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=2 ad=0.336 as=0.684 pd=2.68 ps=5.37
* MP2 long and narrow pulls the trip down. At 0.5 um, not 1, n2 rises fast enough in a write 0
* at ff that MP1 cannot lift n1 back once WWL falls (0.36 ns against 0.55 ns, extracted row).
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read port
XMN2 RBL RWL n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends namra_bitcell
