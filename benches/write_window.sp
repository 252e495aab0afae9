* write_window: n1 ceiling, MN4/MP2 trip, four written transitions and write-0 peak on one cell

Vdd vdd 0 {vdd}

* write-1 ceiling: n2 held high, WWL and WBL at VDD, 100 nA out of n1
Xceil vdd 0 vdd vdd vdd 0 namra_bitcell
Vn2 xceil.n2 0 {vdd}
Iceil xceil.n1 0 100n

* MN4/MP2 trip: n1 forced
Xtrip 0 0 0 vdd vdd 0 namra_bitcell
Vtrip xtrip.n1 0 0

* write 1, 1, 0, 0 with 8 ns pulses, 300 ohm bench drivers with 100 ps edges
Vwwl wwl_s 0 pwl(0 0 5n 0 5.1n {vdd} 13n {vdd} 13.1n 0 25n 0 25.1n {vdd} 33n {vdd} 33.1n 0
+ 45n 0 45.1n {vdd} 53n {vdd} 53.1n 0 65n 0 65.1n {vdd} 73n {vdd} 73.1n 0)
Rwwl wwl_s wwl 300
Vwbl wbl_s 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Rwbl wbl_s wbl 300
Cwwl wwl 0 2f
Cwbl wbl 0 2f
Xc wwl 0 wbl vdd vdd 0 namra_bitcell
.ic v(xc.n1)=0 v(xc.n2)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4

* write-1 ceiling
op
let ceiling_mv = 1000*v(xceil.n1)
set ceiling = "$&ceiling_mv"

* trip point, n2 = n1
dc vtrip 0 1.65 0.5m
meas dc trip find v(xtrip.n1) when v(xtrip.n2)=v(xtrip.n1)
let trip_mv = 1000*trip
let window_mv = $ceiling - trip_mv
set trip = "$&trip_mv"
set window = "$&window_mv"

* transitions
tran 5p 80n
meas tran n1_a find v(xc.n1) at=24.9n
meas tran n1_b find v(xc.n1) at=44.9n
meas tran n1_c find v(xc.n1) at=64.9n
meas tran n1_d find v(xc.n1) at=79.9n
meas tran vdd_t find v(vdd) at=79.9n
meas tran write1_time trig v(wwl) val=0.5*vdd_t rise=1 targ v(xc.n2) val=0.5*vdd_t fall=1
let written = (n1_a gt 0.8*vdd_t) + (n1_b gt 0.8*vdd_t) + (n1_c lt 0.2*vdd_t) + (n1_d lt 0.2*vdd_t)

* highest n1 in and after a write 0, over a stored 1 and a stored 0
meas tran peak_c max v(xc.n1) from=46n to=60n
meas tran peak_d max v(xc.n1) from=65.5n to=80n
let write0_peak_mv = 1000*max(peak_c, peak_d)
let write0_margin_mv = $trip - write0_peak_mv

* ratio current during the write 0 over a stored 0
meas tran i_ratio avg i(vwwl) from=67n to=73n
let ratio_ua = -1e6*i_ratio

echo "ceiling_mv = $ceiling"
echo "trip_mv = $trip"
echo "window_mv = $window"
echo "transitions_written = $&written"
echo "write0_peak_mv = $&write0_peak_mv"
echo "write0_margin_mv = $&write0_margin_mv"
echo "ratio_ua = $&ratio_ua"
.endc
.end
