* trim_sweep: write pulse law over TRIM 0 to 7 at the WWL far end, checkerboard row

.param code=0

Vdd vdd 0 {vdd}

* clock and enable, 300 ohm drivers with 100 ps edges
Vclk clk_s 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
Rclk clk_s clk 300
Vwe we_s 0 dc {vdd}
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

.save v(vdd) v(clk) v(wpulse) v(wwlf) v(xdut.vrep)
.save v(xc0.n1) v(xc1.n1) v(xc2.n1) v(xc3.n1) v(xc4.n1) v(xc5.n1) v(xc6.n1) v(xc7.n1)
.save v(xc8.n1) v(xc9.n1) v(xc10.n1) v(xc11.n1) v(xc12.n1) v(xc13.n1) v(xc14.n1) v(xc15.n1)

.control
set num_threads=1
option method=gear reltol=1e-4
set first = 8

* one pulse a code
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  tran 5p 14n
  meas tran vdd_t find v(vdd) at=1n
  meas tran pw trig v(wwlf) val=0.5*vdd_t rise=1 targ v(wwlf) val=0.5*vdd_t fall=1
  let pw_ns = 1e9*pw
  set p$code = "$&pw_ns"
  let ok = (v(xc0.n1) gt 0.5*vdd_t) + (v(xc1.n1) lt 0.5*vdd_t) + (v(xc2.n1) gt 0.5*vdd_t) + (v(xc3.n1) lt 0.5*vdd_t)
  + (v(xc4.n1) gt 0.5*vdd_t) + (v(xc5.n1) lt 0.5*vdd_t) + (v(xc6.n1) gt 0.5*vdd_t) + (v(xc7.n1) lt 0.5*vdd_t)
  + (v(xc8.n1) gt 0.5*vdd_t) + (v(xc9.n1) lt 0.5*vdd_t) + (v(xc10.n1) gt 0.5*vdd_t) + (v(xc11.n1) lt 0.5*vdd_t)
  + (v(xc12.n1) gt 0.5*vdd_t) + (v(xc13.n1) lt 0.5*vdd_t) + (v(xc14.n1) gt 0.5*vdd_t) + (v(xc15.n1) lt 0.5*vdd_t)
  let ok_end = ok[length(ok)-1]
  set w$code = "$&ok_end"
  if ok_end eq 16
    if $first eq 8
      set first = $code
    end
  end
end

* droop and bias on the code 7 pulse, which is the last plot
meas tran t_rise when v(wwlf)=0.5*vdd_t rise=1
meas tran t_fall when v(wwlf)=0.5*vdd_t fall=1
meas tran t_clk when v(clk)=0.5*vdd_t fall=1
let t_from = t_rise + 1n
let t_to = t_fall - 0.3n
meas tran wwl_low min v(wwlf) from=$&t_from to=$&t_to
meas tran vrep_start find v(xdut.vrep) at=2n
meas tran vrep_low min v(xdut.vrep) from=2n to=$&t_fall
let droop_mv = 1000*(vdd_t - wwl_low)
let vrep_mv = 1000*vrep_start
let vrep_dip_mv = 1000*(vrep_start - vrep_low)
let code7_end_before_clk_ns = 1e9*(t_clk - t_fall)

* law
let ratio = vector(6)
let ratio[0] = $p2/$p0
let ratio[1] = $p3/$p1
let ratio[2] = $p4/$p2
let ratio[3] = $p5/$p3
let ratio[4] = $p6/$p4
let ratio[5] = $p7/$p5
let min_step_ratio = vecmin(ratio)

echo "p0_ns = $p0"
echo "p1_ns = $p1"
echo "p2_ns = $p2"
echo "p3_ns = $p3"
echo "p4_ns = $p4"
echo "p5_ns = $p5"
echo "p6_ns = $p6"
echo "p7_ns = $p7"
echo "written0 = $w0"
echo "written1 = $w1"
echo "written2 = $w2"
echo "written3 = $w3"
echo "written4 = $w4"
echo "written5 = $w5"
echo "written6 = $w6"
echo "written7 = $w7"
echo "first_full_write_code = $first"
echo "min_step_ratio = $&min_step_ratio"
echo "droop_mv = $&droop_mv"
echo "vrep_mv = $&vrep_mv"
echo "vrep_dip_mv = $&vrep_dip_mv"
echo "code7_end_before_clk_ns = $&code7_end_before_clk_ns"
.endc
.end
