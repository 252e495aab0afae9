* namra_write_pulse: gated write pulse, starved delay biased by a replica of the write-1 path

.subckt namra_write_pulse CLK WE TRIM0 TRIM1 TRIM2 WPULSE VDD VSS

* clock gate
Xgate CLK WE gclkb VDD VSS namra_nand2 wn=0.84 wp=0.84
* drives both foot switches, 16 um of gate
Xgclk gclkb gclk VDD VSS namra_inv wn=1.68 wp=3.36

* trim enables, active low
Xen0 TRIM0 en0 VDD VSS namra_inv wn=0.42 wp=0.84
Xen1 TRIM1 en1 VDD VSS namra_inv wn=0.42 wp=0.84
Xen2 TRIM2 en2 VDD VSS namra_inv wn=0.42 wp=0.84

* replica bias, always on
* follower of MN1's length at half its width, drain and gate at VDD like WBL and WWL
XMF VDD VDD vrep VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* diode load, 0.14 uA at tt (replica_bias); a sink gated by VDD pulled vrep down to 0.53 V at fs
* two l=10 devices in series because l=20 fails its operating point at ss
XMSA vrep vrep sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.088 pd=1.42 ps=1.26
XMSB sink vrep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.088 as=0.122 pd=1.26 ps=1.42
* 0.5 pF on vrep, which holds the kick from the starving gates to 3 mV at tt (trim_sweep)
XMD VSS vrep VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* starved stage
* strong reset while CLK is low
XMPR sout gclk VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The input switch sits at the foot. At the top, sout shared its charge with the starving
* channels and the pulse lost most of its dependence on the code.
* w=8 keeps vx under 6 mV at code 0 (trim_sweep)
XMNI vx gclk VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vx leaker, most of the 2.9 uA that the row draws with CLK low at tt (write_pulse_idle)
* Without it vx floats up to 0.6 V between pulses, and its fall kicks vrep by a code-dependent amount.
XML vx VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* starving devices on vrep
* l=0.5 tracks the write across process almost as well as l=1 (replica_bias) with half the gate charge
* always-on device of 0.35 unit, for P(2)/P(0) above 1.35
XMA sout vrep vx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* units of 1.2 um, each with its trim switch of equal width
XMW0 sout vrep y0 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.252 pd=2.98 ps=2.82
XMT0 y0 en0 vx VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.252 as=0.348 pd=2.82 ps=2.98
XMW1 sout vrep y1 VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.504 pd=5.38 ps=5.22
XMT1 y1 en1 vx VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.504 as=0.696 pd=5.22 ps=5.38
XMW2 sout vrep y2 VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.008 pd=10.18 ps=10.02
XMT2 y2 en2 vx VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.008 as=1.392 pd=10.02 ps=10.18

* delay capacitor, P(0) 0.59 ns at tt (trim_sweep)
XMC VSS sout VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=3.1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sharpen the delayed edge
Xd1 sout d1 VDD VSS namra_inv wn=0.42 wp=0.84
Xd2 d1 db VDD VSS namra_inv wn=0.84 wp=1.68

* start stage
* A copy of the delay stage with one unstarved device. Its delay cancels the fixed part of the
* delay path, which otherwise held P(2)/P(0) near 1.2.
XMPRS ssout gclk VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNIS vxs gclk VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* l=0.3 puts the start 0.6 ns after gclk, P(2)/P(0) 1.44 at tt (trim_sweep)
XMQ ssout VDD vxs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCS VSS ssout VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1 ssout gclkd VDD VSS namra_inv wn=0.42 wp=0.84

* output AND and buffer
* gclk enters the AND as well, so the pulse ends with CLK while both delay nodes are still recovering
Xand gclkd db gclk pb VDD VSS namra_nand3 wn=1.26 wp=0.84
* 60 fF of decoder enable and wire
Xout pb WPULSE VDD VSS namra_inv wn=2 wp=4

.ends namra_write_pulse
