* array_rbl: load on read bit line RBL0 of the array, every read word line low

Vdd vdd 0 {vdd}

* RBL0 charged from 0 to VDD through 1 kohm, the other bit lines held at their idle levels
Vdrive drive 0 pwl(0 0 1n 0 1.1n {vdd})
Rdrive drive rbl0 1k
Vrbl rbl_idle 0 {vdd}

Xarray
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle rbl_idle
+ vdd 0 namra_array

.tran 10p 8n

* the charge drawn from the source over the swing gives the load
.meas tran rbl_charge integ i(Vdrive) from=0.5n to=8n
.meas tran rbl_final find v(rbl0) at=8n
.meas tran rbl_load_ff param='-rbl_charge/rbl_final*1e15'

.end
