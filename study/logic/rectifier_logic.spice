* rectifier with the timing logic of rtl/ in d_cosim

.include ../../cells/rectifier.spice

* comparator and gate driver of one side, with the S_block pull-down on the comparator output
.subckt adiode_block vac gn out block inject vbp vdc vctl gnd
Xcomparator vac out vbp inject inject_on gnd vctl gnd comparator
Xdriver out gn vdc gnd gate_driver
XMB out block gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=1
.ends adiode_block

* oneshot (0 or 1) connects S_block to the pull-downs, ioff is the off-offset current in amperes
.subckt rectifier_logic vac1 vac2 vdc vctl gnd
Xpower vac1 vac2 vdc gn1 gn2 gnd power_stage
Xdiode1 vac1 gn1 out1 block1 inject1 vbp vdc vctl gnd adiode_block
Xdiode2 vac2 gn2 out2 block2 inject2 vbp vdc vctl gnd adiode_block
Xbias vbp vctl gnd hold bias

* analog to logic at half the supply
egate_mid gate_mid gnd vdc gnd 0.5
elogic_mid logic_mid gnd vctl gnd 0.5
egate1 gate1_level gnd gn1 gate_mid 1
egate2 gate2_level gnd gn2 gate_mid 1
ecmp1 cmp1_level gnd out1 logic_mid 1
ecmp2 cmp2_level gnd out2 logic_mid 1
adc [cmp1_level gate1_level cmp2_level gate2_level] [cmp1 gate1 cmp2 gate2] threshold
.model threshold adc_bridge(in_low=-1m in_high=1m rise_delay=1p fall_delay=1p)

* the library is built into the run folder, which is also the working folder of ngspice
alogic [cmp1 gate1 cmp2 gate2]
+ [gate_in1 s_block1 s_hold1 s_off_sample1 s_on_sample1 gate_in2 s_block2 s_hold2 s_off_sample2 s_on_sample2] cosim
.model cosim d_cosim(simulation="./rectifier_logic.so" delay=10p)

* logic to analog, 0 V to 1 V
adac [gate_in1 s_block1 s_hold1 s_off_sample1 s_on_sample1 gate_in2 s_block2 s_hold2 s_off_sample2 s_on_sample2]
+ [gate_in1_v s_block1_v s_hold1_v s_off_sample1_v s_on_sample1_v gate_in2_v s_block2_v s_hold2_v s_off_sample2_v s_on_sample2_v] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* S_block pull-down gates at the control supply
eblock1 block1 gnd poly(2) s_block1_v gnd vctl gnd 0 0 0 0 {oneshot}
eblock2 block2 gnd poly(2) s_block2_v gnd vctl gnd 0 0 0 0 {oneshot}

* off-offset current while S_off_sample is high, as the S_off switch does
ginject1 gnd inject1 s_off_sample1_v gnd {ioff}
ginject2 gnd inject2 s_off_sample2_v gnd {ioff}
.ends rectifier_logic
