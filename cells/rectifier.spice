* rectifier

* cross-coupled pmos pair and power nmos
.subckt power_stage vac1 vac2 vdc gn1 gn2 gnd
XMP1 vac1 vac2 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 m=120
XMP2 vac2 vac1 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 m=120
XMN1 vac1 gn1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 m=22
XMN2 vac2 gn2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 m=22
.ends power_stage

* push-pull common-gate comparator, after Adaptive On/Off Delay-Compensated
* Active Rectifiers for Wireless Power Transfer Systems, Section III.
* current into inject_off trips it early on a rising vac (off-delay). the
* reference diode xmn1 returns to gnd through ref, and current into ref lifts
* the common gate by that current times the resistor under ref in adiode, which
* trips it early on a falling vac (on-delay).
* every device of adiode carries the junction areas and perimeters that the
* kit's symbols give a single finger (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).
.subckt comparator vac out vbp inject_off inject_on ref vctl gnd
XMP1 inject_on vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 inject_on inject_on ref gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 inject_off vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 inject_off inject_on vac gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 mirror inject_on vac gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 mirror mirror vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
XMP4 out mirror vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 out inject_off gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator

* inverter chain, skewed toward the rising gate edge (the on edge), whose delay
* the on-offset must otherwise take back: every stage that drives gn upward
* (stage 1 and 3 pulling down, 2 and 4 pulling up) is the wider device
.subckt gate_driver in gn vdc gnd
XMP1 n1 in vdc vdc sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 n1 in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 n2 n1 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 n2 n1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 n3 n2 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3 n3 n2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4 gn n3 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 m=7 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN4 gn n3 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends gate_driver

* threshold-referenced bias
* the loop through xmn2, xmp3 and xmp2 holds the gate-source voltage of xmn1
* across xr1. it has two slow nodes (x and vbp) besides y, so y carries the
* dominant pole xc1 and the zero of xr2, which is needed for phase margin.
* the stack is a single gate-source voltage deep so that it runs from 1.8 V.
.subckt bias vbp vctl gnd hold
XMP1 y vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
XMP2 x vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
XMP3 vbp vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=2
XMN1 y x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 m=1
XMN2 vbp y gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 m=1
XR1 x gnd gnd sky130_fd_pr__res_xhigh_po_0p35 L=50 m=1
XR2 y z gnd sky130_fd_pr__res_xhigh_po_1p41 L=3 m=1
XC1 z gnd sky130_fd_pr__cap_mim_m3_1 W=40 L=40 m=1

* start-up leak into y
XMP4 y gnd vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 m=1

* hold is pulled to vctl by xr3 while the bias is off, and falls once the
* current through xr1 nears its running value: xmn3 has eight times the w/l of
* xmn1, so it sinks what xr3 passes only once x is close to the gate-source
* voltage that the loop holds. hold holds both comparator outputs low, because
* a comparator short of bias current latches its output high once vac dips
* under gnd and turns its power nmos off far too late. while hold is high,
* xmn4 pulls vbp down, which starts the bias within a few cycles
XMN3 hold x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 m=1
XR3 vctl hold gnd sky130_fd_pr__res_xhigh_po_0p35 L=150 m=1
XMN4 vbp hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 m=1
.ends bias

* timing logic of one active diode, after Adaptive On/Off Delay-Compensated
* Active Rectifiers for Wireless Power Transfer Systems, Section III-A.
* s_block holds the comparator output low from the fall of gn until the ramp
* on xc1, charged by one bias unit, lifts xmn3 over its threshold. the ramp
* current comes from the threshold-referenced bias and the trip point is an
* nmos threshold, so the width holds over vdc.
.subckt logic gn out vbp vctl gnd s_block s_hold s_on_sample s_off s_on
XMP1 s_off gn vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMN1 s_off gn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=1
* one-shot ramp, reset while gn is high
XMP2 source vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
XMP3 ramp gn source vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMN2 ramp gn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1
XC1 ramp gnd sky130_fd_pr__cap_mim_m3_1 W=2.8 L=2.8 m=1
* threshold detector, preset while gn is high; its load turns off once it has
* tripped, because it would otherwise run until the next turn-on
XMP4 detect_load vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
XMP24 detect done detect_load vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMP5 detect s_off vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMN3 detect ramp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=1
* schmitt trigger
XMP6 upper detect vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMP7 done detect upper vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMP8 upper done gnd vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 m=1
XMN4 lower detect gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=1
XMN5 done detect lower gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=1
XMN6 lower done vctl gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=1
* s_block = nor(gn, done), which pulls the comparator output low
XMP9 nor1 gn vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 m=1
XMP10 s_block done nor1 vctl sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 m=1
XMN7 s_block gn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1
XMN8 s_block done gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1
* delayed gate
XMP11 gate_late_b gn vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 m=1
XMN9 gate_late_b gn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 m=1
XMP12 gate_late gate_late_b vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 m=1
XMN10 gate_late gate_late_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 m=1
* early detector, a wider nmos on the same ramp that trips a few ns before
* the block detector, so that s_hold ends before s_block does
XMP13 early_load vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 m=1
XMP25 early early_done early_load vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMP14 early s_off vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMN11 early ramp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1 m=1
XMP15 early_done early vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMN12 early_done early gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=1
* s_hold = s_block and not gate_late and not early_done
XMP16 block_b s_block vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 m=1
XMN13 block_b s_block gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1
XMP17 nor2 block_b vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1
XMP18 nor3 gate_late nor2 vctl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1
XMP19 s_hold early_done nor3 vctl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1
XMN14 s_hold block_b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1
XMN15 s_hold gate_late gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1
XMN16 s_hold early_done gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1
* s_on_sample = nor(gn, gate_late, s_block)
XMP20 nor4 gn vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 m=1
XMP21 nor5 gate_late nor4 vctl sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 m=1
XMP22 s_on_sample s_block nor5 vctl sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 m=1
XMN17 s_on_sample gn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 m=1
XMN18 s_on_sample gate_late gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=1
XMN19 s_on_sample s_block gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=1
XMP23 s_on s_on_sample vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 m=1
XMN20 s_on s_on_sample gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 m=1
XMN21 out s_block gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 m=1
.ends logic

* active diode of one side: comparator, offset devices and gate driver.
* mc1 (v_ea_off) adds current into inject_off through ms1 while s_off is low,
* that is while the gate is high. mc3 (v_ea_on) adds current into ref through
* ms3 while s_on is low, which lifts the common gate by that current times
* rref; mb1 shorts rref to gnd at all other times, so that the reference
* carries no offset outside the on window. the common gate follows ref only as
* fast as its charging current lets it, so mc4 (v_ea_on, about 0.4 of mc3's
* current at tt and 3.0 V) adds current into inject_on itself through ms4 in
* the same window. s_on is a
* clean logic phase, low only in a short window before the gate rises: the
* logic makes it from s_on_sample through an inverter whose nmos source is on
* vac (Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power
* Transfer Systems, Section III-A) and two inverters after it, because s_on
* itself would follow vac down and open the switches only as vac fell under
* their thresholds. xmn5 holds the comparator output low while s_block is high.
.subckt adiode vac gn vbp vdc vctl gnd v_ea_off v_ea_on s_off s_on s_block
Xcomparator vac out vbp inject_off inject_on ref vctl gnd comparator
XMC1 c1 v_ea_off vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1 inject_off s_off c1 vctl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 c3 v_ea_on vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3 ref s_on c3 vctl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 c4 v_ea_on vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 inject_on s_on c4 vctl sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 ref s_on gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRref ref gnd gnd sky130_fd_pr__res_xhigh_po_0p35 L=1.5 m=1
XMN5 out s_block gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdriver out gn vdc gnd gate_driver
.ends adiode

.subckt rectifier vac1 vac2 vdc vctl gnd
Xpower vac1 vac2 vdc gn1 gn2 gnd power_stage
* until the loops are placed, each side's offset devices are held off: v_ea at
* vctl and both windows shut, and s_block is the bias's start-up hold
Xdiode1 vac1 gn1 vbp vdc vctl gnd vctl vctl vctl vctl hold adiode
Xdiode2 vac2 gn2 vbp vdc vctl gnd vctl vctl vctl vctl hold adiode
Xbias vbp vctl gnd hold bias
.ends rectifier
