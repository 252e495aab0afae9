* namra_write_pulse: gated write pulse, starved delay biased by a replica of the write-1 path

.subckt namra_write_pulse CLK WE TRIM0 TRIM1 TRIM2 WPULSE VDD VSS

* clock gate
Xgate CLK WE gclkb VDD VSS namra_nand2 wn=0.84 wp=0.84
Xgclk gclkb gclk VDD VSS namra_inv wn=0.84 wp=1.68

* trim enables, active low code
Xen0 TRIM0 en0 VDD VSS namra_inv wn=0.42 wp=0.84
Xen1 TRIM1 en1 VDD VSS namra_inv wn=0.42 wp=0.84
Xen2 TRIM2 en2 VDD VSS namra_inv wn=0.42 wp=0.84

* replica of MN1 as a follower, always on
XMF VDD VDD vrep VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* diode load, 2.4 uA at tt (char run): a fixed sink collapsed vrep at fs, 0 C
XMSA vrep vrep sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.088 pd=1.42 ps=1.26
XMSB sink vrep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.088 as=0.122 pd=1.26 ps=1.42

* starved stage, reset through the pfet while CLK is low
XMPR sout gclk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input switch at the foot, so sout shares no charge with the starving path
XMNI vx gclk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* starving path, gates on vrep
* l=0.5: tracks the write across process nearly as well as l=1 (char run) with half the gate charge
* always-on device is 0.35 of a unit, so P(2) over P(0) can reach 1.37
XMA sout vrep vx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMW0 sout vrep y0 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.252 pd=2.98 ps=2.82
XMT0 y0 en0 vx VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.252 as=0.348 pd=2.82 ps=2.98
XMW1 sout vrep y1 VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.504 pd=5.38 ps=5.22
XMT1 y1 en1 vx VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.504 as=0.696 pd=5.22 ps=5.38
XMW2 sout vrep y2 VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.008 pd=10.18 ps=10.02
XMT2 y2 en2 vx VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.008 as=1.392 pd=10.02 ps=10.18

* vrep decoupling, 0.5 pF
* the starving gates couple vx steps onto vrep, and the follower alone needs about 1 ns to recover
* vx leaker, about 2 uA while CLK is low
* without it vx floats up to 0.6 V between pulses and its fall kicks vrep down by a code-dependent amount
XML vx VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMD VSS vrep VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* delay capacitor on sout
XMC VSS sout VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.7 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sharpen the delayed edge
Xd1 sout d1 VDD VSS namra_inv wn=0.42 wp=0.84
Xd2 d1 db VDD VSS namra_inv wn=0.84 wp=1.68

* start path matches the two sharpening inverters
Xs1 gclk s1 VDD VSS namra_inv wn=0.42 wp=0.84
Xs2 s1 gclkd VDD VSS namra_inv wn=0.84 wp=1.68

* output AND and buffer, 60 fF of decoder enable
Xand gclkd db pb VDD VSS namra_nand2 wn=0.84 wp=0.84
Xout pb WPULSE VDD VSS namra_inv wn=2 wp=4

.ends namra_write_pulse
