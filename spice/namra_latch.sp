* namra_latch: input latch, transparent while CK is low

.subckt namra_latch D CK Q QB VDD VSS

* minimum gates but the outputs, read hold 0.15 ns after CLK at ss behind the clock tree (latch_timing)

* local clock complement
XCKB CK ckb VDD VSS namra_inv

* input pass, open while CK is low
XPASS D store ckb CK VDD VSS namra_tgate

* hold loop, closed while CK is high
XLOOP store store_b VDD VSS namra_inv
XFB store_b feedback VDD VSS namra_inv
XHOLD feedback store CK ckb VDD VSS namra_tgate

* outputs, each for about 4 gate inputs (7 um of gate)
XQ store_b Q VDD VSS namra_inv wn=0.84 wp=1.68
XQB store QB VDD VSS namra_inv wn=0.84 wp=1.68

.ends namra_latch
