bias start-up and settling at tt, supply ramped to 1.8 V in 2 us
.include corner_tt.spice
.include ../../cells/rectifier.spice
Xbias vbp vctl 0 hold bias

* the loads of both comparators
XMPload load vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=12
Vload load 0 1
Vctl vctl 0 pwl(0 0 2u 1.8)

.tran 2n 40u
.control
set num_threads=1
run
let unit_ua = i(Vload)*1e6/12
meas tran unit_final find unit_ua at=39.5u
meas tran x_pp pp v(xbias.x) from=35u to=40u
meas tran t_start when unit_ua=2 rise=1
.endc
.end
