* write_pulse_idle: trimmed-code pulses on a 1 us clock, two writes, an idle cycle, then a write with a late enable

.param code=5

Vdd vdd 0 {vdd}

* clock and enable, 300 ohm drivers with 100 ps edges
Vclk clk_s 0 pwl(0 0 2n 0 2.1n {vdd} 502n {vdd} 502.1n 0 1002n 0 1002.1n {vdd} 1502n {vdd} 1502.1n 0 2002n 0 2002.1n {vdd} 2502n {vdd} 2502.1n 0 3002n 0 3002.1n {vdd} 3502n {vdd} 3502.1n 0)
Rclk clk_s clk 300
Vwe we_s 0 pwl(0 {vdd} 1503n {vdd} 1503.1n 0 3001n 0 3001.1n {vdd})
Rwe we_s we 300

* static trim code through 1 kohm
Vt0 t0_s 0 {vdd*(code-2*floor(code/2))}
Vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2_s 0 {vdd*floor(code/4)}
Rt0 t0_s trim0 1k
Rt1 t1_s trim1 1k
Rt2 t2_s trim2 1k

Xdut clk we trim0 trim1 trim2 wpulse vdd 0 namra_write_pulse

* decoder enable wire
Cwpulse wpulse 0 20f

* addressed row: final gate and WWL driver
Xrow wpulse vdd vdd wwlb vdd 0 namra_nand3 wn=1.26 wp=0.84
Xdrv1 wwlb wd1 vdd 0 namra_inv wn=1 wp=2
Xdrv2 wd1 wd2 vdd 0 namra_inv wn=4 wp=8
Xdrv3 wd2 wwl0 vdd 0 namra_inv wn=16 wp=32

* the other 15 final gates
Xidle1 wpulse 0 0 idle1 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle2 wpulse 0 0 idle2 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle3 wpulse 0 0 idle3 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle4 wpulse 0 0 idle4 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle5 wpulse 0 0 idle5 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle6 wpulse 0 0 idle6 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle7 wpulse 0 0 idle7 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle8 wpulse 0 0 idle8 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle9 wpulse 0 0 idle9 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle10 wpulse 0 0 idle10 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle11 wpulse 0 0 idle11 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle12 wpulse 0 0 idle12 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle13 wpulse 0 0 idle13 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle14 wpulse 0 0 idle14 vdd 0 namra_nand3 wn=1.26 wp=0.84
Xidle15 wpulse 0 0 idle15 vdd 0 namra_nand3 wn=1.26 wp=0.84

* WWL wire, 50 ohm in two segments
Rwwl1 wwl0 wwlm 25
Rwwl2 wwlm wwlf 25
Cwwlm wwlm 0 5f
Cwwlf wwlf 0 5f

* checkerboard row, each WBL through its own 300 ohm
Vd1 wd_one 0 {vdd}
Rwbl0 wd_one wbl0 300
Xc0 wwlm 0 wbl0 vdd vdd 0 namra_bitcell
Rwbl1 0 wbl1 300
Xc1 wwlm 0 wbl1 vdd vdd 0 namra_bitcell
Rwbl2 wd_one wbl2 300
Xc2 wwlm 0 wbl2 vdd vdd 0 namra_bitcell
Rwbl3 0 wbl3 300
Xc3 wwlm 0 wbl3 vdd vdd 0 namra_bitcell
Rwbl4 wd_one wbl4 300
Xc4 wwlm 0 wbl4 vdd vdd 0 namra_bitcell
Rwbl5 0 wbl5 300
Xc5 wwlm 0 wbl5 vdd vdd 0 namra_bitcell
Rwbl6 wd_one wbl6 300
Xc6 wwlm 0 wbl6 vdd vdd 0 namra_bitcell
Rwbl7 0 wbl7 300
Xc7 wwlm 0 wbl7 vdd vdd 0 namra_bitcell
Rwbl8 wd_one wbl8 300
Xc8 wwlf 0 wbl8 vdd vdd 0 namra_bitcell
Rwbl9 0 wbl9 300
Xc9 wwlf 0 wbl9 vdd vdd 0 namra_bitcell
Rwbl10 wd_one wbl10 300
Xc10 wwlf 0 wbl10 vdd vdd 0 namra_bitcell
Rwbl11 0 wbl11 300
Xc11 wwlf 0 wbl11 vdd vdd 0 namra_bitcell
Rwbl12 wd_one wbl12 300
Xc12 wwlf 0 wbl12 vdd vdd 0 namra_bitcell
Rwbl13 0 wbl13 300
Xc13 wwlf 0 wbl13 vdd vdd 0 namra_bitcell
Rwbl14 wd_one wbl14 300
Xc14 wwlf 0 wbl14 vdd vdd 0 namra_bitcell
Rwbl15 0 wbl15 300
Xc15 wwlf 0 wbl15 vdd vdd 0 namra_bitcell

* every cell starts from the inverse of its data
.ic v(xc0.n1)=0 v(xc0.n2)={vdd} v(xc1.n1)={vdd} v(xc1.n2)=0 v(xc2.n1)=0 v(xc2.n2)={vdd} v(xc3.n1)={vdd} v(xc3.n2)=0
.ic v(xc4.n1)=0 v(xc4.n2)={vdd} v(xc5.n1)={vdd} v(xc5.n2)=0 v(xc6.n1)=0 v(xc6.n2)={vdd} v(xc7.n1)={vdd} v(xc7.n2)=0
.ic v(xc8.n1)=0 v(xc8.n2)={vdd} v(xc9.n1)={vdd} v(xc9.n2)=0 v(xc10.n1)=0 v(xc10.n2)={vdd} v(xc11.n1)={vdd} v(xc11.n2)=0
.ic v(xc12.n1)=0 v(xc12.n2)={vdd} v(xc13.n1)={vdd} v(xc13.n2)=0 v(xc14.n1)=0 v(xc14.n2)={vdd} v(xc15.n1)={vdd} v(xc15.n2)=0

.save v(vdd) v(clk) v(wwlf) v(xdut.vrep) vdd#branch

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 3600n
meas tran vdd_t find v(vdd) at=1n
meas tran pw_a trig v(wwlf) val=0.5*vdd_t rise=1 targ v(wwlf) val=0.5*vdd_t fall=1
meas tran pw_b trig v(wwlf) val=0.5*vdd_t rise=2 targ v(wwlf) val=0.5*vdd_t fall=2
meas tran pw_c trig v(wwlf) val=0.5*vdd_t rise=3 targ v(wwlf) val=0.5*vdd_t fall=3

* the idle cycle must leave WWL low
meas tran wwl_idle max v(wwlf) from=2000n to=2600n
meas tran vrep_first find v(xdut.vrep) at=2n
meas tran vrep_late find v(xdut.vrep) at=3002n
meas tran i_low avg i(vdd) from=2600n to=2990n

let pw_first_ns = 1e9*pw_a
let pw_long_period_ns = 1e9*pw_b
let pw_after_idle_ns = 1e9*pw_c
let idle_wwl_mv = 1000*wwl_idle
let vrep_drift_mv = 1000*(vrep_late - vrep_first)
let i_clk_low_ua = -1e6*i_low
echo "pw_first_ns = $&pw_first_ns"
echo "pw_long_period_ns = $&pw_long_period_ns"
echo "pw_after_idle_ns = $&pw_after_idle_ns"
echo "idle_wwl_mv = $&idle_wwl_mv"
echo "vrep_drift_mv = $&vrep_drift_mv"
echo "i_clk_low_ua = $&i_clk_low_ua"
let change_pct = 100*max(abs(pw_b - pw_a), abs(pw_c - pw_a))/pw_a
echo "pulse_change_pct = $&change_pct"
.endc
.end
