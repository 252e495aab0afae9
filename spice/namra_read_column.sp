* namra_read_column: precharge, keeper, skewed sense and falling-edge output flip-flop of one RBL

.subckt namra_read_column RBL CLK RE Q VDD VSS

* flip-flop clocks
XCKB CLK ckb VDD VSS namra_inv
XCKI ckb cki VDD VSS namra_inv

* precharge gate, two stages behind cki
* We take the precharge edge from the flip-flop's own clock, so it trails the
* closing of the master by two gate delays plus the RBL rise at any corner.
XPD1 cki pd1 VDD VSS namra_inv
XPD2 pd1 pcb VDD VSS namra_inv wn=0.84 wp=1.68

* precharge, RBL to 95% 0.97 ns after CLK falls at ss (read_column bench)
XMPC RBL pcb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* keeper, 2.6 uA against 61 uA of read current at ss (read_column bench)
XMPK RBL sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* skewed sense inverter
* The trip sits at 0.56 VDD at ss (761 mV, read_column bench), not 0.7 VDD. An 8 um pfet over a
* 4 um long nfet reached only 0.60 VDD in a DC sweep at ss while doubling the gate load on RBL.
XMPS sense RBL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS sense RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read select
* In a cycle without a read the master takes the slave's output back, so Q holds the last data
* read. RE is the latched read enable, steady from the closing of its latch to after the falling edge.
XREB RE reb VDD VSS namra_inv
XSELS sense capture RE reb VDD VSS namra_tgate
XSELQ slave_b capture reb RE VDD VSS namra_tgate

* master, open while CLK is high
XMPASS capture master cki ckb VDD VSS namra_tgate
XMLOOP master master_b VDD VSS namra_inv
XMFB master_b master_f VDD VSS namra_inv
XMHOLD master_f master ckb cki VDD VSS namra_tgate

* slave, open while CLK is low
XSPASS master_b slave ckb cki VDD VSS namra_tgate
XSLOOP slave slave_b VDD VSS namra_inv
XSFB slave_b slave_f VDD VSS namra_inv
XSHOLD slave_f slave cki ckb VDD VSS namra_tgate

* output, one kit buffer input plus wire
XQ slave Q VDD VSS namra_inv wn=0.84 wp=1.68

.ends namra_read_column
