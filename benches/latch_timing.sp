* latch_timing: capture boundary of namra_latch against CLK, found by bisection

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param offset=0

Vdd vdd 0 {vdd}

Vclk clk_source 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
Rclk clk_source clk 300
XCK1 clk ck_b vdd 0 namra_inv
XCK2 ck_b ck vdd 0 namra_inv wn=0.84 wp=1.68
* eight more latches on CK, ten in all as in the macro
XLOAD1 0 ck l1 l1b vdd 0 namra_latch
XLOAD2 0 ck l2 l2b vdd 0 namra_latch
XLOAD3 0 ck l3 l3b vdd 0 namra_latch
XLOAD4 0 ck l4 l4b vdd 0 namra_latch
XLOAD5 0 ck l5 l5b vdd 0 namra_latch
XLOAD6 0 ck l6 l6b vdd 0 namra_latch
XLOAD7 0 ck l7 l7b vdd 0 namra_latch
XLOAD8 0 ck l8 l8b vdd 0 namra_latch

* rising and falling D, 50% at CLK 50% plus offset
Vup up_source 0 pwl(0 0 {5.05e-9+offset-0.05e-9} 0 {5.05e-9+offset+0.05e-9} {vdd})
Vdown down_source 0 pwl(0 {vdd} {5.05e-9+offset-0.05e-9} {vdd} {5.05e-9+offset+0.05e-9} 0)
XBU up_source 0 0 vdd vdd up_pin sky130_fd_sc_hd__buf_2
XBD down_source 0 0 vdd vdd down_pin sky130_fd_sc_hd__buf_2
XLU up_pin ck qu qub vdd 0 namra_latch
XLD down_pin ck qd qdb vdd 0 namra_latch

* four NAND2 inputs on each output
XNU1 qu vdd nu1 vdd 0 namra_nand2
XNU2 qu vdd nu2 vdd 0 namra_nand2
XNU3 qub vdd nu3 vdd 0 namra_nand2
XNU4 qub vdd nu4 vdd 0 namra_nand2
XND1 qd vdd nd1 vdd 0 namra_nand2
XND2 qd vdd nd2 vdd 0 namra_nand2
XND3 qdb vdd nd3 vdd 0 namra_nand2
XND4 qdb vdd nd4 vdd 0 namra_nand2

.control
set num_threads=1
save clk qu qd up_pin down_pin vdd

* boundary between capture and hold, offsets in s
let early = -1e-9
let late = 1e-9
let step = 0
while step lt 14
  let middle = 0.5*(early + late)
  alterparam offset = $&middle
  reset
  tran 5p 12n
  meas tran qu_end find v(qu) at=11n
  meas tran qd_end find v(qd) at=11n
  meas tran vdd_t find v(vdd) at=11n
  let captured = (qu_end gt 0.5*vdd_t) + (qd_end lt 0.5*vdd_t)
  if captured gt 1.5
    let early = middle
  else
    let late = middle
  end
  destroy all
  let step = step + 1
end
* D pin 50% against CLK 50% at the last capturing offset
alterparam offset = $&early
reset
tran 5p 12n
meas tran vdd_t find v(vdd) at=11n
let half = 0.5*vdd_t
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_up when v(up_pin)=$&half rise=1
meas tran t_down when v(down_pin)=$&half fall=1
let last = 1e9*(max(t_up, t_down) - t_clk)
echo "latch_hold_ns = $&last"
let setup = -1*last
echo "latch_setup_ns = $&setup"
.endc
.end
