loop gain of the bias at tt, 3.3 V
.include corner_tt.spice

* copy of the bias cell with the loop broken at the gate of xmn2
XMP1 y vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
XMP2 x vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
XMP3 vbp vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=2
XMN1 y x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=1
XMN2 vbp gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 m=1
XR1 x 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=50 m=1
XR2 y z 0 sky130_fd_pr__res_xhigh_po_1p41 L=3 m=1
XC1 z 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40 m=1
XMP4 y 0 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 m=1
XMN3 hold x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=1
XR3 vctl hold 0 sky130_fd_pr__res_xhigh_po_0p35 L=150 m=1
XMN4 vbp hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 m=1
XMN2load drain y 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 m=1
Vdrain drain 0 1

* dc closed through the inductor, ac driven through the capacitor
Lbreak y gate 1g
Cbreak gate test 1k
Vtest test 0 dc 0 ac 1

* loads of both comparators
XMPload load vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=12
Vload load 0 1
Vctl vctl 0 3.3

.control
set num_threads=1
op
ac dec 50 1e3 1e9
let gain = -v(y)/v(gate)
let phase = 180/pi*cph(gain)
meas ac dc_gain_db find vdb(y) at=1e3
meas ac crossover when vdb(y)=0 fall=last
meas ac phase_at_crossover find phase when vdb(y)=0 fall=last
let margin = 180 + phase_at_crossover
print margin
.endc
.end
