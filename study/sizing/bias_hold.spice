* start-up hold of the bias: supply to 2.0 V in 2 us, up to 3.6 V, down to 0.8 V and back up,
* included by bias_hold_tt.spice, bias_hold_ss_hot.spice and bias_hold_ff_cold.spice
.include ../../cells/rectifier.spice
Xbias vbp vctl 0 hold bias

* one comparator branch as the load
XMPload load vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=3
Vload load 0 1
Vctl vctl 0 pwl(0 0 2u 2.0 20u 2.0 30u 3.6 40u 3.6 80u 0.8 90u 0.8 150u 2.0)

.tran 5n 150u
.control
set num_threads=1
run
let branch_ua = i(Vload)*1e6
let supply = v(vctl)
meas tran released when v(hold)=0.5 fall=1
meas tran branch_2v0 find branch_ua at=19u
meas tran branch_3v6 find branch_ua at=39u
meas tran hold_3v6 find v(hold) at=39u
meas tran asserted_at find supply when v(hold)=0.5 rise=1 td=40u
meas tran released_at find supply when v(hold)=0.5 fall=1 td=90u
meas tran branch_released find branch_ua when v(hold)=0.5 fall=1 td=90u
let start_us = (released - 2u) * 1e6
print start_us
.endc
.end
