* sample and hold

* dummy phase, sized so that at 3.3 V the dummies turn on as the switches turn off.
* at 1.8 V it can't keep up and the dummies turn on about 0.6 ns late.
.subckt phase_inverter in out vctl gnd
XMP out in vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1
XMN out in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 m=1
.ends phase_inverter

* switch with half-size dummies on the inverted phase, one on each side
.subckt sampling_switch a b phase phase_bar gnd
XMS a phase b gnd sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 m=1
XMDA a phase_bar a gnd sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=1
XMDB b phase_bar b gnd sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=1
.ends sampling_switch

.subckt transfer_switch a b phase phase_bar gnd
XMS a phase b gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=1
XMDA a phase_bar a gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 m=1
XMDB b phase_bar b gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 m=1
.ends transfer_switch

.subckt sample_hold vac gnd vctl gn s_hold s_on_sample off1 off2 off_ref1 off_ref2 on1 on2 on_ref1 on_ref2
Xgn_bar gn gn_bar vctl gnd phase_inverter
Xs_hold_bar s_hold s_hold_bar vctl gnd phase_inverter
Xs_on_sample_bar s_on_sample s_on_sample_bar vctl gnd phase_inverter

* off path
Xoff_sample vac off1 gn gn_bar gnd sampling_switch
Xoff_transfer off1 off2 s_hold s_hold_bar gnd transfer_switch
XCoff1 off1 gnd sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 m=4
XCoff2 off2 gnd sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 m=4

* off reference
Xoff_ref_sample gnd off_ref1 gn gn_bar gnd sampling_switch
Xoff_ref_transfer off_ref1 off_ref2 s_hold s_hold_bar gnd transfer_switch
XCoff_ref1 off_ref1 gnd sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 m=4
XCoff_ref2 off_ref2 gnd sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 m=4

* on path
Xon_sample vac on1 s_on_sample s_on_sample_bar gnd sampling_switch
Xon_transfer on1 on2 s_hold s_hold_bar gnd transfer_switch
XCon1 on1 gnd sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 m=4
XCon2 on2 gnd sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 m=4

* on reference
Xon_ref_sample gnd on_ref1 s_on_sample s_on_sample_bar gnd sampling_switch
Xon_ref_transfer on_ref1 on_ref2 s_hold s_hold_bar gnd transfer_switch
XCon_ref1 on_ref1 gnd sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 m=4
XCon_ref2 on_ref2 gnd sky130_fd_pr__cap_mim_m3_1 W=5.44 L=5.44 m=4
.ends sample_hold
