* namra_clock: clock input, latch clock gates, input latches and read enable

.subckt namra_clock CLK WE WA0 WA1 WA2 WA3 RE RA0 RA1 RA2 RA3 WPULSE
+ CLKI CKWD WE_Q WA0_Q WA0_QB WA1_Q WA1_QB WA2_Q WA2_QB WA3_Q WA3_QB
+ RA0_Q RA0_QB RA1_Q RA1_QB RA2_Q RA2_QB RA3_Q RA3_QB REN RESEL VDD VSS

* clock input
* clkn drives XCB2 and the three latch clock gates, 39 um of gate
XCB1 CLK clkn VDD VSS namra_inv wn=4 wp=8
XCB2 clkn CLKI VDD VSS namra_inv wn=4 wp=8

* delayed clock, inverted
* Five gates behind CLKI, so the read latch clock falls four gates after REN, 0.12 ns at ff
* where one gate takes 0.034 ns (latch_timing).
XCD1 CLKI cd1 VDD VSS namra_inv
XCD2 cd1 cd2 VDD VSS namra_inv
XCD3 cd2 cd3 VDD VSS namra_inv
XCD4 cd3 cd4 VDD VSS namra_inv wn=0.84 wp=1.68
XCD5 cd4 cdn VDD VSS namra_inv wn=2 wp=4

* write pulse, delayed and inverted
* A pulse cut by CLK falling keeps WWL high about 1.3 ns past the edge at fs, longer than the
* delayed clock, so the write latches also wait for WPULSE, four gates past its fall.
XWPD1 WPULSE wpd1 VDD VSS namra_inv
XWPD2 wpd1 wpd2 VDD VSS namra_inv
XWPD3 wpd2 wpn VDD VSS namra_inv wn=1 wp=2

* latch clock gates
* Each closes its latches one gate after clkn falls and opens them only when the delayed copies
* have fallen too. clkn sits next to the output, so the closing edge does not charge the stack.
* read latches close 0.23 ns after CLK at ss (latch_timing)
XCKR clkn cdn ckr VDD VSS namra_nand2 wn=2 wp=3
Cckr ckr VSS 10f
XCKWA clkn cdn wpn ckwa VDD VSS namra_nand3 wn=3 wp=3
Cckwa ckwa VSS 10f
* 16 data latches in the write drivers, 40 um of gate and the wire in the macro, closed 0.24 ns
* after CLK at ss (latch_timing)
XCKWD clkn cdn wpn CKWD VDD VSS namra_nand3 wn=8 wp=8

* input latches
XLWE WE ckwa WE_Q we_qb VDD VSS namra_latch
XLWA0 WA0 ckwa WA0_Q WA0_QB VDD VSS namra_latch
XLWA1 WA1 ckwa WA1_Q WA1_QB VDD VSS namra_latch
XLWA2 WA2 ckwa WA2_Q WA2_QB VDD VSS namra_latch
XLWA3 WA3 ckwa WA3_Q WA3_QB VDD VSS namra_latch
XLRE RE ckr re_q re_qb VDD VSS namra_latch
XLRA0 RA0 ckr RA0_Q RA0_QB VDD VSS namra_latch
XLRA1 RA1 ckr RA1_Q RA1_QB VDD VSS namra_latch
XLRA2 RA2 ckr RA2_Q RA2_QB VDD VSS namra_latch
XLRA3 RA3 ckr RA3_Q RA3_QB VDD VSS namra_latch

* read enable, CLK and latched RE
XREN1 CLKI re_q ren_b VDD VSS namra_nand2
XREN2 ren_b REN VDD VSS namra_inv wn=2 wp=4

* read select for the 16 output flip-flops
XRS1 re_q resel_b VDD VSS namra_inv wn=0.84 wp=1.68
XRS2 resel_b RESEL VDD VSS namra_inv wn=1.68 wp=3.36

.ends namra_clock
