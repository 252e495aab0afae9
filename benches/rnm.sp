* rnm: read butterfly of one cell, RWL on and RBL held at VDD

Vdd vdd 0 {vdd}
Vwwl wwl 0 0
Vwbl wbl 0 0
Vrwl rwl 0 {vdd}
Vrbl rbl 0 {vdd}
Xc wwl rwl wbl rbl vdd 0 namra_bitcell

* forcing sources, one connected at a time by its resistor
Vfa fa 0 0
Rfa fa xc.n1 1e12
Vfb fb 0 0
Rfb fb xc.n2 1e12

.control
set num_threads=1
op
set vmax = "$&v(vdd)"

* n2 against a forced n1
alter rfa = 1e-3
dc vfa 0 $vmax 2m
wrdata forward.txt v(xc.n2)

* n1 against a forced n2
alter rfa = 1e12
alter rfb = 1e-3
dc vfb 0 $vmax 2m
wrdata backward.txt v(xc.n1)
.endc
.end
