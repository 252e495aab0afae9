* replica_bias: follower bias and starving current per length, 0.42 um devices at half VDD

Vdd vdd 0 {vdd}

* follower of MN1's size with the block's diode load
XMF vdd vdd vrep 0 sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMSA vrep vrep sink 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.088 pd=1.42 ps=1.26
XMSB sink vrep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.088 as=0.122 pd=1.26 ps=1.42

* starving candidates
Vd1 d1 0 {vdd/2}
XN1 d1 vrep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Vd2 d2 0 {vdd/2}
XN2 d2 vrep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Vd3 d3 0 {vdd/2}
XN3 d3 vrep 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1
op
let vrep_mv = 1000*v(vrep)
let i_l015_ua = -1e6*i(vd1)
let i_l05_ua = -1e6*i(vd2)
let i_l1_ua = -1e6*i(vd3)
let i_bias_ua = 1e6*(-i(vdd))
echo "vrep_mv = $&vrep_mv"
echo "i_bias_ua = $&i_bias_ua"
echo "i_l015_ua = $&i_l015_ua"
echo "i_l05_ua = $&i_l05_ua"
echo "i_l1_ua = $&i_l1_ua"
.endc
.end
