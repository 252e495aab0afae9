* read_column: one column of 16 cells with its read column and write driver

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* rows 1 to 14 store fill, row 0 stores 0 and row 15 stores 1
.param fill=0

Vdd vdd 0 {vdd}

* clock through a kit buffer, high 10-20 ns and 30-40 ns
Vclk clk_s 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
Xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* write latch clock, two gates behind CLK
Xck1 clk ck_b vdd 0 namra_inv
Xck2 ck_b ck vdd 0 namra_inv

* read word lines, stand-in drivers
* Row 15 is read in the first high phase and row 0 in the second. Each edge is 0.8 ns behind CLK,
* about the row decoder's delay, so the word line still falls after the precharge has started.
Vrwl15 rwl15_s 0 pwl(0 {vdd} 10.8n {vdd} 10.9n 0 20.8n 0 20.9n {vdd})
Rrwl15 rwl15_s rwl15_in 300
Xrwl15 rwl15_in rwl15 vdd 0 namra_inv wn=2 wp=4
Vrwl0 rwl0_s 0 pwl(0 {vdd} 30.8n {vdd} 30.9n 0 40.8n 0 40.9n {vdd})
Rrwl0 rwl0_s rwl0_in 300
Xrwl0 rwl0_in rwl0 vdd 0 namra_inv wn=2 wp=4
Vidle idle_s 0 {vdd}
Rrwl1 idle_s rwl1_in 300
Xrwl1 rwl1_in rwl1 vdd 0 namra_inv wn=2 wp=4
Rrwl2 idle_s rwl2_in 300
Xrwl2 rwl2_in rwl2 vdd 0 namra_inv wn=2 wp=4
Rrwl3 idle_s rwl3_in 300
Xrwl3 rwl3_in rwl3 vdd 0 namra_inv wn=2 wp=4
Rrwl4 idle_s rwl4_in 300
Xrwl4 rwl4_in rwl4 vdd 0 namra_inv wn=2 wp=4
Rrwl5 idle_s rwl5_in 300
Xrwl5 rwl5_in rwl5 vdd 0 namra_inv wn=2 wp=4
Rrwl6 idle_s rwl6_in 300
Xrwl6 rwl6_in rwl6 vdd 0 namra_inv wn=2 wp=4
Rrwl7 idle_s rwl7_in 300
Xrwl7 rwl7_in rwl7 vdd 0 namra_inv wn=2 wp=4
Rrwl8 idle_s rwl8_in 300
Xrwl8 rwl8_in rwl8 vdd 0 namra_inv wn=2 wp=4
Rrwl9 idle_s rwl9_in 300
Xrwl9 rwl9_in rwl9 vdd 0 namra_inv wn=2 wp=4
Rrwl10 idle_s rwl10_in 300
Xrwl10 rwl10_in rwl10 vdd 0 namra_inv wn=2 wp=4
Rrwl11 idle_s rwl11_in 300
Xrwl11 rwl11_in rwl11 vdd 0 namra_inv wn=2 wp=4
Rrwl12 idle_s rwl12_in 300
Xrwl12 rwl12_in rwl12 vdd 0 namra_inv wn=2 wp=4
Rrwl13 idle_s rwl13_in 300
Xrwl13 rwl13_in rwl13 vdd 0 namra_inv wn=2 wp=4
Rrwl14 idle_s rwl14_in 300
Xrwl14 rwl14_in rwl14 vdd 0 namra_inv wn=2 wp=4

* word line of the other 15 columns
Crwl15 rwl15 0 20f
Crwl0 rwl0 0 20f

* write word lines held low
Vwwl wwl_s 0 0
Rwwl0 wwl_s wwl0 300
Rwwl1 wwl_s wwl1 300
Rwwl2 wwl_s wwl2 300
Rwwl3 wwl_s wwl3 300
Rwwl4 wwl_s wwl4 300
Rwwl5 wwl_s wwl5 300
Rwwl6 wwl_s wwl6 300
Rwwl7 wwl_s wwl7 300
Rwwl8 wwl_s wwl8 300
Rwwl9 wwl_s wwl9 300
Rwwl10 wwl_s wwl10 300
Rwwl11 wwl_s wwl11 300
Rwwl12 wwl_s wwl12 300
Rwwl13 wwl_s wwl13 300
Rwwl14 wwl_s wwl14 300
Rwwl15 wwl_s wwl15 300

* column
Xc0 wwl0 rwl0 wbl rbl vdd 0 namra_bitcell
Xc1 wwl1 rwl1 wbl rbl vdd 0 namra_bitcell
Xc2 wwl2 rwl2 wbl rbl vdd 0 namra_bitcell
Xc3 wwl3 rwl3 wbl rbl vdd 0 namra_bitcell
Xc4 wwl4 rwl4 wbl rbl vdd 0 namra_bitcell
Xc5 wwl5 rwl5 wbl rbl vdd 0 namra_bitcell
Xc6 wwl6 rwl6 wbl rbl vdd 0 namra_bitcell
Xc7 wwl7 rwl7 wbl rbl vdd 0 namra_bitcell
Xc8 wwl8 rwl8 wbl rbl vdd 0 namra_bitcell
Xc9 wwl9 rwl9 wbl rbl vdd 0 namra_bitcell
Xc10 wwl10 rwl10 wbl rbl vdd 0 namra_bitcell
Xc11 wwl11 rwl11 wbl rbl vdd 0 namra_bitcell
Xc12 wwl12 rwl12 wbl rbl vdd 0 namra_bitcell
Xc13 wwl13 rwl13 wbl rbl vdd 0 namra_bitcell
Xc14 wwl14 rwl14 wbl rbl vdd 0 namra_bitcell
Xc15 wwl15 rwl15 wbl rbl vdd 0 namra_bitcell
Crbl rbl 0 10f
Cwbl wbl 0 15f

* read column, reading in every cycle, Q into a kit buffer
Vre re_s 0 {vdd}
Rre re_s re 300
Xrc rbl clk re q vdd 0 namra_read_column
Xbq q 0 0 vdd vdd q_out sky130_fd_sc_hd__buf_2
Cq q_out 0 5f

* write driver, WD changes 1 ns after each rising edge
Vwd wd_s 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0)
Rwd wd_s wd 300
Xwd wd ck wbl vdd 0 namra_write_driver

* write driver sinking the ratio current of a cell written to 0, WWL high through 300 ohm
Vwd0 wd0 0 0
Xwd0 wd0 ck wbl0 vdd 0 namra_write_driver
Vww0 ww0_s 0 {vdd}
Rww0 ww0_s ww0 300
Xw0 ww0 0 wbl0 vdd vdd 0 namra_bitcell
Cwbl0 wbl0 0 15f

* sense trip and keeper current, RBL forced, precharge off
Vrt rbl_t 0 {vdd}
Rclkt vdd clk_t 300
Xtrip rbl_t clk_t re q_t vdd 0 namra_read_column

* read current and leakage of one cell storing 1
Vrr rbl_r 0 {vdd}
Xr 0 vdd 0 rbl_r vdd 0 namra_bitcell
Vn1r xr.n1 0 {vdd}
Vrl rbl_l 0 {vdd}
Xl 0 0 0 rbl_l vdd 0 namra_bitcell
Vn1l xl.n1 0 {vdd}

* contents and flip-flop start states
.ic v(xc0.n1)=0 v(xc0.n2)={vdd}
.ic v(xc15.n1)={vdd} v(xc15.n2)=0
.ic v(xc1.n1)={fill*vdd} v(xc1.n2)={(1-fill)*vdd}
.ic v(xc2.n1)={fill*vdd} v(xc2.n2)={(1-fill)*vdd}
.ic v(xc3.n1)={fill*vdd} v(xc3.n2)={(1-fill)*vdd}
.ic v(xc4.n1)={fill*vdd} v(xc4.n2)={(1-fill)*vdd}
.ic v(xc5.n1)={fill*vdd} v(xc5.n2)={(1-fill)*vdd}
.ic v(xc6.n1)={fill*vdd} v(xc6.n2)={(1-fill)*vdd}
.ic v(xc7.n1)={fill*vdd} v(xc7.n2)={(1-fill)*vdd}
.ic v(xc8.n1)={fill*vdd} v(xc8.n2)={(1-fill)*vdd}
.ic v(xc9.n1)={fill*vdd} v(xc9.n2)={(1-fill)*vdd}
.ic v(xc10.n1)={fill*vdd} v(xc10.n2)={(1-fill)*vdd}
.ic v(xc11.n1)={fill*vdd} v(xc11.n2)={(1-fill)*vdd}
.ic v(xc12.n1)={fill*vdd} v(xc12.n2)={(1-fill)*vdd}
.ic v(xc13.n1)={fill*vdd} v(xc13.n2)={(1-fill)*vdd}
.ic v(xc14.n1)={fill*vdd} v(xc14.n2)={(1-fill)*vdd}
.ic v(xw0.n1)=0 v(xw0.n2)={vdd}
.ic v(xrc.master)=0 v(xrc.slave)={vdd} v(xtrip.slave)={vdd}

.control
set num_threads=1

* levels
op
let v_half = 0.5*v(vdd)
let v_low = 0.1*v(vdd)
let v_high = 0.9*v(vdd)
let v_pre = 0.95*v(vdd)
let v_sup = v(vdd)
set half = "$&v_half"
set low = "$&v_low"
set high = "$&v_high"
set pre = "$&v_pre"
set sup = "$&v_sup"

* read current and leakage of 15 unselected cells
let i_read = -1e6*i(vrr)
let i_leak = -15e9*i(vrl)
set i_read_ua = "$&i_read"
set i_leak_na = "$&i_leak"

* sense trip and keeper
dc vrt 0 $sup 1m
meas dc trip find v(rbl_t) when v(xtrip.sense)=v(rbl_t)
meas dc i_keep_max max i(vrt)
meas dc i_keep_hold find i(vrt) at=$high
let trip_mv = 1000*trip
let keeper_ua = 1e6*i_keep_max
let keeper_read_ratio = keeper_ua/$i_read_ua
let keeper_leak_ratio = 1e9*i_keep_hold/$i_leak_na
set trip_mv = "$&trip_mv"
set keeper_ua = "$&keeper_ua"
set keeper_read_ratio = "$&keeper_read_ratio"
set keeper_leak_ratio = "$&keeper_leak_ratio"

* read 1 from row 15, rows 0 to 14 storing 0
tran 20p 50n
meas tran t_rwl when v(rwl15)=$half rise=1 from=10n to=21n
meas tran t_sense when v(xrc.sense)=$half rise=1 from=10n to=21n
meas tran t_clk_fall when v(clk)=$half fall=1 from=19n to=25n
* Hold margin runs from the master clock at 10% VDD, where its pass gate is off, to the sense
* output leaving 90% VDD as the precharge lifts RBL.
meas tran t_master_shut when v(xrc.cki)=$low fall=1 from=19n to=25n
meas tran t_sense_drop when v(xrc.sense)=$high fall=1 from=19n to=29n
meas tran t_rbl_pre when v(rbl)=$pre rise=1 from=19n to=29n
meas tran q1 find v(q) at=29.5n
meas tran wbl_closed find v(wbl) at=19.5n
meas tran wbl_high find v(wbl) at=29.5n
meas tran t_ck_fall1 when v(ck)=$half fall=1 from=19n to=25n
meas tran t_wbl_rise when v(wbl)=$high rise=1 from=19n to=29n
meas tran t_ck_fall2 when v(ck)=$half fall=1 from=39n to=45n
meas tran t_wbl_fall when v(wbl)=$low fall=1 from=39n to=49n
meas tran wbl_low find v(wbl) at=49.5n
meas tran wbl_write0 find v(wbl0) at=49.5n
meas tran i_ratio avg i(vww0) from=45n to=49.5n
let t_access_ns = 1e9*(t_sense - t_rwl)
let hold_margin_ns = 1e9*(t_sense_drop - t_master_shut)
let precharge_ns = 1e9*(t_rbl_pre - t_clk_fall)
let wbl_settle_ns = 1e9*max(t_wbl_rise - t_ck_fall1, t_wbl_fall - t_ck_fall2)
let wbl_closed_mv = 1000*wbl_closed
let wbl_high_mv = 1000*wbl_high
let wbl_low_mv = 1000*wbl_low
let wbl_write0_mv = 1000*wbl_write0
let ratio_ua = -1e6*i_ratio
set t_access_ns = "$&t_access_ns"
set hold_margin_ns = "$&hold_margin_ns"
set precharge_ns = "$&precharge_ns"
set q_read1 = "$&q1"
set wbl_settle_ns = "$&wbl_settle_ns"
set wbl_closed_mv = "$&wbl_closed_mv"
set wbl_high_mv = "$&wbl_high_mv"
set wbl_low_mv = "$&wbl_low_mv"
set wbl_write0_mv = "$&wbl_write0_mv"
set ratio_ua = "$&ratio_ua"

* read 0 from row 0, rows 1 to 15 storing 1
alterparam fill=1
reset
tran 20p 50n
* alterparam must reach the .ic lines, so the new contents are printed
meas tran fill_check find v(xc7.n1) at=1n
meas tran rbl_min min v(rbl) from=30n to=41n
meas tran q0 find v(q) at=49.5n
let rbl_min_read0_mv = 1000*rbl_min
let read0_margin_mv = rbl_min_read0_mv - $trip_mv

echo "t_access_ns = $t_access_ns"
echo "q_read1 = $q_read1"
echo "q_read0 = $&q0"
echo "rbl_min_read0_mv = $&rbl_min_read0_mv"
echo "sense_trip_mv = $trip_mv"
echo "read0_margin_mv = $&read0_margin_mv"
echo "precharge_ns = $precharge_ns"
echo "hold_margin_ns = $hold_margin_ns"
echo "read_current_ua = $i_read_ua"
echo "keeper_ua = $keeper_ua"
echo "keeper_read_ratio = $keeper_read_ratio"
echo "leak_15_cells_na = $i_leak_na"
echo "keeper_leak_ratio = $keeper_leak_ratio"
echo "wbl_high_mv = $wbl_high_mv"
echo "wbl_low_mv = $wbl_low_mv"
echo "wbl_closed_mv = $wbl_closed_mv"
echo "wbl_settle_ns = $wbl_settle_ns"
echo "wbl_write0_mv = $wbl_write0_mv"
echo "ratio_current_ua = $ratio_ua"
echo "fill_check = $&fill_check"
.endc
.end
