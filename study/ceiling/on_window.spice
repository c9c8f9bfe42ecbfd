* on window of one side for the ceiling study: what the timing logic must give
* the active diode as s_on. The first inverter has its nmos source on vac
* (Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power
* Transfer Systems, Section III-A), so its output follows vac down once
* s_on_sample is high and vac is under vlog less a threshold. The two inverters
* after it, the first skewed far toward its pmos so that it switches as soon as
* its input falls a pmos threshold under vlog, turn that slow edge into a clean
* one. The logic cell does not hold this yet; the study builds it from these
* devices on the logic's supply.
.subckt on_window s_on_sample vac s_on vlog gnd
XMP1 raw s_on_sample vlog vlog sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMN1 raw s_on_sample vac gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=1
* raw holds its charge while s_on_sample is high and vac is still high, with
* both devices off; this leak to vlog keeps it high there as that charge
* would, and gives the operating point a path to the node
rkeep raw vlog 1g
XMP2 mid raw vlog vlog sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1
XMN2 mid raw gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 m=1
XMP3 s_on mid vlog vlog sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMN3 s_on mid gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=1
.ends on_window
