* namra_write_pulse: gated write pulse, starved delay biased by a replica of the write-1 path
* The code steps both the starving current and the delay capacitance, so P(k+2)/P(k) stays
* above 1.35 without a start stage that subtracts a delay (pulse_law).

.subckt namra_write_pulse CLK WE TRIM0 TRIM1 TRIM2 WPULSE VDD VSS

* clock gate
Xgate CLK WE gclkb VDD VSS namra_nand2 wn=0.84 wp=0.84
* drives the reset, the foot switch and the start path, 12 um of gate
Xgclk gclkb gclk VDD VSS namra_inv wn=1.68 wp=3.36

* trim enables, active low: unit on and capacitor off while TRIMi is low
Xen0 TRIM0 en0 VDD VSS namra_inv wn=0.84 wp=1.68
Xen1 TRIM1 en1 VDD VSS namra_inv wn=0.84 wp=1.68
Xen2 TRIM2 en2 VDD VSS namra_inv wn=1.68 wp=3.36

* replica bias, always on
* follower of MN1's length at half its width, drain and gate at VDD like WBL and WWL
XMF VDD VDD vrep VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* diode load; a sink gated by VDD pulled vrep down to 0.53 V at fs
* two l=2.5 devices in series: four times the current of two l=10 ones puts vrep 40 mV lower, so the
* starved delay slows 4.8 times from the fs trim point to fs, 1.35 V, 0 C against 4.5 (design failures)
XMSA vrep vrep sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.088 pd=1.42 ps=1.26
XMSB sink vrep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.088 as=0.122 pd=1.26 ps=1.42
* 0.5 pF on vrep against the kick from the starving gates (write_pulse_idle)
XMD VSS vrep VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* starved stage
* strong reset while CLK is low
XMPR sout gclk VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input switch at the foot, w=8 keeps vx near 5 mV at code 0
XMNI vx gclk VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vx leaker: without it vx floats up between pulses and its fall kicks vrep (write_pulse_idle)
XML vx VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* starving devices on vrep
* l=1, MN1's length: from the trim point to ff, 1.65 V, 70 C an l=0.5 stage sped up 2.2 times
* against the cell's 1.8 (tracking 0.83, design failures); at l=1 it speeds up 1.7 times (pulse_law)
* always-on device of 1.55 units, so code 7 still pulses and P(7)/P(5) stays near 2.6
XMA sout vrep vx VSS sky130_fd_pr__nfet_01v8 w=3.1 l=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
* units of 2 um, each with its trim switch of equal width; P(0) 0.7 ns at tt
XMW0 sout vrep y0 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT0 y0 en0 vx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW1 sout vrep y1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 y1 en1 vx VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 sout vrep y2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 y2 en2 vx VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switched delay capacitors, binary weighted with TRIM
* A transmission gate isolates each capacitor when off. A MOS capacitor whose channel end was
* held at VDD to switch it off still loaded sout with about a third of its capacitance.
* gates scaled with their capacitor, so the 4-unit one is not RC limited (code 4 above code 3)
XNT0 sout TRIM0 c0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPT0 sout en0 c0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* 2.5 um2 unit, about 21 fF in inversion
XMK0 VSS c0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNT1 sout TRIM1 c1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XPT1 sout en1 c1 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XMK1 VSS c1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNT2 sout TRIM2 c2 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPT2 sout en2 c2 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMK2 VSS c2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sharpen the delayed edge
Xd1 sout d1 VDD VSS namra_inv wn=0.42 wp=0.84
Xd2 d1 db VDD VSS namra_inv wn=0.84 wp=1.68

* start path, a copy of d1 and d2 driven by gclk, so their gate delays cancel
Xs1 gclk s1 VDD VSS namra_inv wn=0.42 wp=0.84
Xs2 s1 gclkd VDD VSS namra_inv wn=0.84 wp=1.68

* output AND and buffer
* gclk enters the AND as well, so the pulse ends with CLK at the latest
Xand gclkd db gclk pb VDD VSS namra_nand3 wn=1.26 wp=0.84
* 60 fF of decoder enable and wire
Xout pb WPULSE VDD VSS namra_inv wn=2 wp=4

.ends namra_write_pulse
