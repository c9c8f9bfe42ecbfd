# Sizing of the uncompensated rectifier

The schematic is `cells/rectifier.spice`. It holds the power stage, one bias cell and two active diodes, each made of a comparator, its offset devices and a gate driver. The compensation loops, one-shot and sampling are not placed in the block yet, so each side's offset devices are held off (V_ea at vctl, both switches open, S_block low) and the block's figures include the full comparator and driver delay. The active diode's design and its offset arithmetic are in `doc/loops.md`.

The results under "Uncompensated block" and "Power device sizing" were run on the first active diode, whose driver was skewed toward the falling gate edge and whose comparator had no offset devices or reference resistor; they have not been rerun on the reworked one.

## Cells

| subcircuit | ports |
|---|---|
| rectifier | vac1 vac2 vdc vctl gnd |
| power_stage | vac1 vac2 vdc gn1 gn2 gnd |
| adiode | vac gn vbp vdc vctl gnd v_ea_off v_ea_on s_off s_on s_block |
| comparator | vac out vbp inject_off inject_on ref vctl gnd |
| gate_driver | in gn vdc gnd |
| bias | vbp vctl gnd |

The top cell names the power NMOS gates gn1 and gn2 and the bias line vbp.

### Power stage

| device | W (um) | L (um) | m | total width (um) |
|---|---|---|---|---|
| MP1, MP2 | 50 | 0.5 | 120 | 6000 each |
| MN1, MN2 | 50 | 0.5 | 22 | 1100 each |

The power devices are drawn with 50 um fingers, which keeps the gate delay of a finger contacted at both ends near 0.05 ns (`doc/layout.md`). Magic extracts one device per finger, 359 devices in all, of which 284 are power fingers (142 on each side), and the netlist that is signed off merges each array into one device with wire resistance on its nets, 63 devices in all (`doc/layout.md`). The sweeps below were run with 50 um fingers of the same total width.

### Comparator

The comparator is the push-pull common-gate type of the reference paper (Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power Transfer Systems, Section III). MN1 is the diode-connected reference with its source at gnd. MN2 and MN3 share its gate and have their sources at vac. MN2 pulls the input node (inject_off) against the load MP2, and MN3 drives the diode MP3. The output stage pulls out up through MP4, mirrored from MP3, and down through MN4, driven from the input node. At vac = 0 V both output devices carry the same current, so the trip point has no systematic offset.

Current into inject_off raises the input node and turns the comparator off before vac reaches 0 V on the rising edge. Current into inject_on raises the common gate and turns it on before vac reaches 0 V on the falling edge.

| device | drain | gate | source | W (um) | L (um) | m |
|---|---|---|---|---|---|---|
| MP1 | inject_on | vbp | vctl | 2 | 2 | 3 |
| MN1 | inject_on | inject_on | ref | 4 | 0.5 | 1 |
| MP2 | inject_off | vbp | vctl | 2 | 2 | 3 |
| MN2 | inject_off | inject_on | vac | 4 | 0.5 | 1 |
| MN3 | mirror | inject_on | vac | 4 | 0.5 | 1 |
| MP3 | mirror | mirror | vctl | 4 | 0.5 | 1 |
| MP4 | out | mirror | vctl | 2 | 0.5 | 1 |
| MN4 | out | inject_off | gnd | 2 | 0.5 | 1 |

Each load carries 9.0 uA at tt and 3.3 V.

### Gate driver

Four inverters on vdc, skewed toward the rising gate edge (the on edge): each device that drives gn upward (the NMOS of stages 1 and 3, the PMOS of stages 2 and 4) is the wider. The first driver was skewed the other way (3/1, 6/6, 40/10 and 120/100 um of PMOS/NMOS) and rose in 2.82 ns at ss_hot and 1.8 V (`python3 study/adiode/edges.py driver`, `doc/loops.md`); this one rises in 1.75 ns and falls in 2.95 ns there (1.84 ns before). The fall is left to the off-offset, which moves its edge by about 1 ns per microampere.

| stage | PMOS W x m (um) | NMOS W x m (um) |
|---|---|---|
| 1 | 2 x 1 | 2 x 1 |
| 2 | 10 x 1 | 4 x 1 |
| 3 | 10 x 2 | 10 x 4 |
| 4 | 20 x 7 | 20 x 4 |

Every driver device has L = 0.5 um. Every device of the active diode carries the junction areas and perimeters that the kit's symbols give a single finger (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)), so that a schematic run holds the junctions that the extraction finds.

### Offset devices

| device | drain | gate | source | W (um) | L (um) | m |
|---|---|---|---|---|---|---|
| MC1 | c1 | v_ea_off | vctl | 8 | 1 | 1 |
| MS1 | inject_off | s_off | c1 | 4 | 0.5 | 1 |
| MC3 | c3 | v_ea_on | vctl | 8 | 1 | 2 |
| MS3 | ref | s_on | c3 | 4 | 0.5 | 1 |
| MC4 | c4 | v_ea_on | vctl | 2 | 0.5 | 1 |
| MS4 | inject_on | s_on | c4 | 4 | 0.5 | 1 |
| MB1 | ref | s_on | gnd | 8 | 0.5 | 1 |
| MN5 | out | s_block | gnd | 2 | 0.5 | 1 |

| element | nodes | size |
|---|---|---|
| Rref | ref, gnd | res_xhigh_po_0p35, L = 1.5 um, about 10.8 kohm at tt |

The plan names four offset devices, Mc1 to Mc4. Current into the comparator's mirror node hardly moves the off edge (`python3 study/adiode/edges.py inject`: 10 uA while the gate is high moved it by +0.06 ns at ss_hot and 1.8 V and by -0.13 ns at tt and 3.0 V, against -7.9 ns and -5.4 ns for 10 uA into inject_off), and the plan's section "Active diode" records that current sunk from it did not move the on edge either. So the off edge has one offset device, and the on edge two: MC3 into ref, which sets the offset through Rref, and MC4, about half of MC3's current with V_ea at 0 V at 1.8 V and as much as MC3 near threshold, into the common gate itself, which the reference branch's 9 uA alone charges too slowly to follow ref (`doc/loops.md`). MB1 is the bypass switch of Rref. The window switches are 4 um wide because a 1 um switch, its source on the current device's drain, set the branch's current at 1.8 V to a quarter of what the current device alone gives (`python3 study/adiode/branches.py`, `doc/loops.md`).

### Bias

MN1 holds its gate-source voltage across R1 (res_xhigh_po_0p35, L = 50 um, about 370 kohm). The loop through MN2, MP3 and MP2 is a single gate-source voltage deep, so it runs from 1.8 V at every corner. The classic source-follower form needs two stacked gate-source voltages (about 1.9 V at tt) and was rejected. The loop has slow nodes at x and vbp as well as y, so y carries a dominant pole (C1, cap_mim_m3_1 40 um x 40 um, 3.2 pF) with a zero from R2 (res_xhigh_po_1p41, L = 3 um). Without C1 the bias oscillates. Without R2 the phase margin at tt is about 35 degrees, and a C1 of 1.8 pF still rings. MP4 leaks current into y to start the loop.

The bias also gives the start-up hold, which ties both comparator outputs low through S_block until the bias runs. A comparator short of bias current drives its output high whenever vac dips under gnd and has nothing to pull it down again, so both power NMOS stay on, the PMOS pair conducts into the shorted pins and VDC stays near 1.1 V. R3 pulls hold up to vctl. MN3, with eight times the W/L of MN1 on the same gate x, takes hold down only once x is near the gate-source voltage that the loop holds, that is, once the current in R1 is close to its running value. While hold is high, MN4 pulls vbp down, which starts the bias much faster than the leak of MP4.

| device | drain | gate | source | W (um) | L (um) | m |
|---|---|---|---|---|---|---|
| MP1 | y | vbp | vctl | 2 | 2 | 1 |
| MP2 | x | vbp | vctl | 2 | 2 | 1 |
| MP3 | vbp | vbp | vctl | 2 | 2 | 2 |
| MN1 | y | x | gnd | 2 | 2 | 1 |
| MN2 | vbp | y | gnd | 4 | 1 | 1 |
| MP4 | y | gnd | vctl | 0.42 | 20 | 1 |
| MN3 | hold | x | gnd | 4 | 0.5 | 1 |
| MN4 | vbp | hold | gnd | 1 | 4 | 1 |

| element | nodes | size |
|---|---|---|
| R1 | x, gnd | res_xhigh_po_0p35, L = 50 um |
| R2 | y, z | res_xhigh_po_1p41, L = 3 um |
| C1 | z, gnd | cap_mim_m3_1, 40 um x 40 um |
| R3 | vctl, hold | res_xhigh_po_0p35, L = 150 um |

MN1 runs at a high current density (W/L = 1). At that density its gate-source voltage falls by only about 0.65 mV/K, against 1.1 mV/K for a 10 um / 2 um device.

## Benches

Every deck is run from the repository root and writes its raw file to build/circuit/, which must exist (`mkdir -p build/circuit`). The corner files hold the sections of the kit's combined library. ss_hot has high resistors and capacitors, and ff_cold has low ones.

The link is the reference paper's Table I (`study/sizing/link.spice`). C2 is 450 pF, which is 459.2 pF less the small-signal input capacitance given below. A bench-only integrator holds the primary amplitude at the VDC target for 150 cycles and then freezes it. Figures are taken from cycles 241 to 250. After the release VDC drifts by up to 30 mV, so the runs at 3.0 V end at 3.03 V.

`study/sizing/post.py` reads the raw file. It integrates input power at vac1/vac2, output power v(vdc)^2 / R_L, the channel losses |v_ds| x i_d of each power device, the driver supply power and the vctl power. ngspice reports the channel current of a device in the direction of its operating mode. For that reason, losses use |v_ds|, and reverse current is the NMOS current while its drain is above gnd. The losses sum to the input less the output within 0.02 mW.

## Results

### Uncompensated block

```
ngspice -b study/sizing/power_tt.spice && python3 study/sizing/post.py build/circuit/power_tt.raw
ngspice -b study/sizing/power_ss_hot_1v8.spice && python3 study/sizing/post.py build/circuit/power_ss_hot_1v8.raw
ngspice -b study/sizing/power_ff_cold.spice && python3 study/sizing/post.py build/circuit/power_ff_cold.raw
```

| figure | tt, 3.0 V | ss_hot, 1.8 V | ff_cold, 3.0 V |
|---|---|---|---|
| VDC (V) | 3.026 | 1.876 | 3.028 |
| primary amplitude (V) | 0.504 | 0.326 | 0.500 |
| output power (mW) | 18.32 | 7.04 | 18.34 |
| PCE (%) | 89.5 | 81.8 | 90.9 |
| VCR | 0.913 | 0.844 | 0.928 |
| MN conduction loss, both (mW) | 0.91 | 0.87 | 0.68 |
| MP conduction loss, both (mW) | 0.47 | 0.40 | 0.36 |
| gate-drive loss, both drivers (mW) | 0.63 | 0.23 | 0.64 |
| control power (mW) | 0.15 | 0.07 | 0.17 |
| control current (uA) | 48.9 | 39.3 | 56.5 |
| on-delay (ns) | 2.3 | 4.0 | 1.9 |
| off-delay (ns) | 2.6 | 3.6 | 2.2 |
| reverse current (mA) | 20.8 | 17.2 | 17.9 |
| ripple (mV) | 108 | 74 | 105 |
| gate pulses per cycle | 1 | 1 | 1 |

Delays run from vac crossing 0 V to the gate crossing vdc/2. The gate pulses exactly once per cycle at every corner, so the comparator needs no change before the one-shot is added. The late turn-off sets the reverse current and most of the MN loss. At ss_hot and 1.8 V it also keeps VCR below 0.88. The compensation loops must remove these delays.

### Extracted block

The sign-off runs the power bench on the block extracted from its layout with wire resistance on the power, gate and sense nets and on the inner nets of the bias and of each active diode (`make extracted`, `doc/layout.md`), from states stored on the same netlist (`make oppoint`). The figures are from the power bench's log of each condition in `signoff run signoff/rectifier.toml`. At 500 ohm:

| figure | tt, 3.0 V | ss_hot, 3.0 V | ff_cold, 3.0 V | ss_hot, 1.8 V |
|---|---|---|---|---|
| PCE (%) | 65.1 | 49.0 | 75.0 | 28.8 |
| VCR | 0.801 | 0.757 | 0.836 | 0.656 |
| reverse current (mA) | 74.0 | 92.5 | 60.8 | 51.4 |
| off-delay, signed (ns) | 9.5 | 13.6 | 7.5 | -19.7 |
| on-delay, signed (ns) | 3.3 | 3.8 | 2.9 | 5.5 |
| control current (uA) | 89.4 | 87.0 | 94.4 | 74.2 |
| ripple (mV) | 255 | 340 | 205 | 258 |

These are the power bench's figures in `signoff run signoff/rectifier.toml -j 7` on the block with the cell adiode and the bias's start-up hold, its offset devices held off, from the states that `make oppoint` made on the same netlist. At ss_hot and 1.8 V the off-delay is negative because MN turns off while its current is still far from zero. On the layout before the cell adiode, with resistance on the six power, gate and sense nets only, the table read PCE 76.0 %, 67.7 %, 80.9 % and 50.3 %.

On that earlier layout, with capacitance only and from the states of that netlist, PCE read 78.0 %, 71.1 % and 82.7 % at 3.0 V.

`study/wiring/loss.py` reruns a power run's deck with the drain current of each power device and every node of the wire resistors saved, and splits the loss over cycles 21 to 30. A device's channel loss is |v_ds| x |i_d| across its own terminals, the wiring loss is the power in the wire resistors, and the control power is vdc times the current into vctl. The contacts are each array's rms current squared times its drain and source contacts from their cut counts (0.110 ohm for one MN, 185 ohm per n+ cut, and 0.129 ohm for one MP, 585 ohm per p+ cut), and they are taken out of the wiring line. What remains is the gate drive and the rest of the driver supply.

```
signoff sim signoff/rectifier.toml power --corner tt --at vdd=3 --at rl=500 --out build/loss_tt
python3 study/wiring/loss.py build/loss_tt/spec/power/tt_rl_500.0_vdd_3.0 --rl 500 --contacts 0.10964 0.12851
```

| loss at 3.0 V, 500 ohm (mW) | tt | ss_hot | ff_cold |
|---|---|---|---|
| input | 23.69 | 26.61 | 22.24 |
| output | 18.00 | 18.01 | 18.00 |
| MN conduction, both | 2.70 | 4.56 | 1.73 |
| MP conduction, both | 1.17 | 1.86 | 0.77 |
| contacts, all four arrays | 0.25 | 0.30 | 0.21 |
| wiring, metal, vias and diffusion | 0.82 | 0.95 | 0.77 |
| control | 0.22 | 0.21 | 0.24 |
| gate drive and other | 0.53 | 0.71 | 0.52 |

The wiring splits into 0.44 mW on vac1 and vac2, 0.20 mW on vdc, 0.27 mW on gnd and 0.16 mW on the MN gate nets at tt. The gate nets carry the poly of the fingers, so part of the gate drive shows up there. As a hand check, the rms current of MN1 (22.9 mA at tt) squared times the equal-split resistance from vac1 to MN1 (0.217 ohm) gives 0.114 mW, against 0.116 mW in the vac1 resistors while vac1 is below vdc/2 (1.8 % apart, 3.1 % at ss_hot). The branch of vac1 that feeds the MP2 gates adds 0.067 mW at tt.

Note that the turn-off is late by 7.5 ns to 13.6 ns at 3.0 V, so the reverse current and the loss in MN are well above the schematic's. The compensation loops have to cover these delays, so the range of the offset devices is sized from the extracted figures, not from the schematic's. The extracted comparator and driver are slower than the schematic's, because the schematic carries no junction area and none of the wiring.

### Start from rest

`make startup` starts the extracted block from rest at the primary amplitude of each stored state, 250 cycles with the end figures over the last ten (`benches/README.md`). Cycles count from the start of the run, and the switching cycle is the first from which both gates pulse once in every cycle to the end.

| corner | load (ohm) | VDC (V) | end VDC (V) | off the stored state (%) | pulses a cycle at the end | switching from cycle | highest VDC (V) | highest pin (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 500 | 1.8 | 1.796 | 0.20 | 1 | 43 | 2.39 | 2.43 |
| tt | 500 | 3.0 | 3.004 | 0.16 | 1 | 47 | 3.75 | 3.77 |
| tt | 500 | 3.3 | 3.299 | 0.02 | 1 | 35 | 4.00 | 4.03 |
| tt | 2000 | 1.8 | 1.352 | 24.86 | 0 | 246 | 3.13 | 3.16 |
| tt | 2000 | 3.0 | 2.994 | 0.18 | 1 | 40 | 3.93 | 3.98 |
| tt | 2000 | 3.3 | 3.286 | 0.42 | 1 | 39 | 4.04 | 4.09 |
| ss_hot | 500 | 1.8 | 1.804 | 0.23 | 1 | 25 | 2.70 | 2.75 |
| ss_hot | 500 | 3.0 | 2.873 | 4.20 | 1 | 21 | 4.06 | 4.10 |
| ss_hot | 500 | 3.3 | 3.224 | 2.31 | 1 | 38 | 4.36 | 4.40 |
| ss_hot | 2000 | 1.8 | 1.802 | 0.11 | 1 | 40 | 3.17 | 3.21 |
| ss_hot | 2000 | 3.0 | 3.071 | 2.39 | 1 | 38 | 4.46 | 4.51 |
| ss_hot | 2000 | 3.3 | 3.363 | 1.89 | 1 | 38 | 4.59 | 4.65 |
| ff_cold | 500 | 1.8 | 1.796 | 0.19 | 1 | 52 | 2.29 | 2.32 |
| ff_cold | 500 | 3.0 | 2.995 | 0.18 | 1 | 64 | 3.87 | 3.89 |
| ff_cold | 500 | 3.3 | 3.291 | 0.29 | 1 | 53 | 4.04 | 4.06 |
| ff_cold | 2000 | 1.8 | 1.784 | 0.89 | 1 | 57 | 2.61 | 2.64 |
| ff_cold | 2000 | 3.0 | 2.982 | 0.59 | 1 | 37 | 3.52 | 3.56 |
| ff_cold | 2000 | 3.3 | 3.275 | 0.74 | 1 | 72 | 4.20 | 4.24 |

Until the bias runs, the block rectifies through the PMOS pair and the MN body diodes, with both gates held low by the hold. At tt, 1.8 V and 2 kohm the block does not settle. The start carries VDC to 3.1 V, and the envelope mode of the block and the link, which does not decay at this point (`benches/README.md`), then carries it down to about 1.4 V. There the late turn-off runs away as the falling vctl starves the comparators, both gates latch high, and VDC collapses to 0.7 V for about 15 cycles, because at a vctl of 0.7 V to 0.85 V the 2 um device of S_block (MN5 of the active diode) is near its threshold and loses to the comparator's output PMOS. This repeats about every 100 cycles. After a drop-out of 40 cycles at tt, 3.0 V and 500 ohm VDC is 0.15 V when the primary returns, and the block switches again from cycle 72 of the run and ends at 3.004 V. The highest voltage anywhere is 4.65 V, at ss_hot, 3.3 V and 2 kohm, against the 5.5 V rating.

At ss_hot the uncompensated block has a second operating point at the stored amplitude, about 20 % higher, with MN turned off late where the stored state turns it off early at 1.8 V. The same starts run outside signoff, without the ngbehavior=hsa of its ngspice settings, ended there: 2.174 V at 1.8 V and 3.475 V at 3.0 V, 500 ohm, with MN1 turned off 22.7 ns and 9.5 ns late against -19.7 ns and 13.6 ns in the stored states. Which of the two a start reaches is therefore not settled by the block.

### Power device sizing

The loss balance is taken with the comparator replaced by a zero-delay one (`study/sizing/ideal_tt.spice`), because with the real comparator the NMOS loss is dominated by the reverse current. The real gate driver stays in, so its delay (0.5 ns to 0.8 ns at tt, 1.4 ns at ss_hot and 1.8 V) is left as residual off-delay. This is close to the 1 ns that the loops are allowed.

```
python3 study/sizing/sweep.py study/sizing/ideal_tt.spice --mn 12 16 22 30 40 --mp 120
```

| MN (um) | PCE (%) | VCR | MN conduction (mW) | gate drive (mW) | reverse current (mA) |
|---|---|---|---|---|---|
| 600 | 92.7 | 0.939 | 0.79 | 0.44 | 3.4 |
| 800 | 92.9 | 0.948 | 0.64 | 0.51 | 3.6 |
| 1100 | 92.8 | 0.955 | 0.51 | 0.63 | 3.9 |
| 1500 | 92.5 | 0.961 | 0.41 | 0.79 | 4.2 |
| 2000 | 91.7 | 0.963 | 0.34 | 0.99 | 4.3 |

tt, 3.0 V, 500 ohm, MP 6000 um. Conduction and gate-drive loss cross near 950 um and PCE is flat within 0.4 points from 600 um to 1500 um. MN is 1100 um.

```
python3 study/sizing/sweep.py study/sizing/ideal_ss_hot_1v8.spice --mn 22 --mp 100 120 150 180
```

| MP (um) | PCE (%) | VCR | MP conduction (mW) |
|---|---|---|---|
| 5000 | 88.1 | 0.897 | 0.26 |
| 6000 | 88.3 | 0.899 | 0.23 |
| 7500 | 88.6 | 0.901 | 0.19 |
| 9000 | 88.8 | 0.902 | 0.16 |

ss_hot, 1.8 V, 500 ohm, MN 1100 um. VCR gains only 0.005 from 5000 um to 9000 um, so MP stays at 6000 um with a margin of 0.019 over 0.88. The rest of the VCR loss is the MN drop and the driver delay.

A 300 um MN, near the power_nmos_quarter fault, reads PCE 91.0 % at tt and VCR 0.845 at ss_hot and 1.8 V (same decks, `--mn 6`). The fault will pass pce_500_tt and fail vcr_ss_low.

### Input capacitance

```
ngspice -b study/sizing/input_cap.spice
```

The small-signal differential capacitance at vac1/vac2 at 13.56 MHz is 7.2 pF to 9.3 pF over the bias points in the deck. The schematic has no junction area, so the extracted value will be higher. The large-signal value of the schematic was 21.5 pF at tt, which gives C2 = 437.7 pF. With that C2 the decks above move by at most 0.002 in VCR and 0.1 point in PCE (tt at 3.0 V, ss_hot at 1.8 V, and the zero-delay run at ss_hot), so the sizing holds. The block extracted with wire resistance measures 43.9 pF (`benches/input_cap.csv`, made by `make oppoint`), and its benches run with C2 = 415.3 pF.

### Bias

```
ngspice -b study/sizing/bias_tt.spice
ngspice -b study/sizing/bias_ss_hot.spice
ngspice -b study/sizing/bias_ff_cold.spice
ngspice -b study/sizing/bias_loop_tt.spice
ngspice -b study/sizing/bias_startup.spice
ngspice -b study/sizing/bias_hold_tt.spice
ngspice -b study/sizing/bias_hold_ss_hot.spice
ngspice -b study/sizing/bias_hold_ff_cold.spice
```

Comparator load current (one branch, uA), each corner's models with the temperature swept:

| corner | vctl (V) | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| tt | 1.8 | 8.84 | 8.45 | 7.83 |
| tt | 3.3 | 9.44 | 9.03 | 8.42 |
| ss_hot | 1.8 | 7.82 | 7.47 | 6.91 |
| ss_hot | 3.3 | 8.31 | 7.94 | 7.39 |
| ff_cold | 1.8 | 10.25 | 9.82 | 9.14 |
| ff_cold | 3.3 | 11.00 | 10.54 | 9.87 |

At tt and 3.3 V the current stays within +4.6 % and -6.7 % of its 27 C value. The bias cell itself draws 16.3 uA at tt and 3.3 V, 3.0 uA of it through R3. The loop has 51.5 dB of gain, crosses over at 19 MHz and has 78 degrees of phase margin at tt and 3.3 V (86 degrees without MN3, whose gate loads x). With the supply ramped to 1.8 V in 2 us, the bias reaches 2 uA of its final 2.8 uA per unit after 2.4 us and settles without ringing.

The hold decks ramp the supply to 2.0 V in 2 us, then to 3.6 V, down to 0.8 V and back up to 2.0 V, with one comparator branch as the load:

| corner | hold falls after the ramp (us) | vctl where hold falls and rises (V) | branch current as hold falls (uA) | branch current at 2.0 V (uA) | hold at 3.6 V (mV) |
|---|---|---|---|---|---|
| tt | 0.75 | 1.32 | 5.9 | 8.5 | 9.4 |
| ss_hot | 1.12 | 1.19 | 3.6 | 7.0 | 12.8 |
| ff_cold | 0.34 | 1.39 | 7.5 | 10.2 | 7.3 |

Hold falls and rises at the same supply within 2 mV, so it has no hysteresis of its own.

### Run time

```
time ngspice -b study/sizing/timing_tt.spice
```

Thirty cycles of the schematic at tt take 15.6 s on one core. The same 30 cycles of the extracted 50 um block took 126 s with capacitance only, one device per finger. The netlist that is signed off, with wire resistance and each array merged into one device, takes 33.6 s (`doc/layout.md`), against the 55 s of the review's run-time budget.

## Open points

| item | state |
|---|---|
| resistor temperature coefficient | The res_xhigh_po model writes its body resistance as a voltage-dependent expression. ngspice turns that into a behavioural source and drops the model's tc1 and tc2, so the simulated resistor does not change with temperature. The bias is made flat against that simulator. If the silicon resistor falls by 0.25 %/K, the current rises by about 20 % from 27 C to 125 C. |
| bias current | The bias cell draws 13.3 uA against the 8 uA budget. MP3 can go to m = 1, which saves 3 uA, but the loop must be checked again. |
| bias start-up | MN4 starts the bias within about 2.4 us of a 1.8 V ramp (33 cycles). The leak of MP4 alone took about 12 us. |
| junction area | The cells carry W, L and m only, so the schematic has no junction capacitance and no body diodes. Start-up through the body diodes and the input capacitance are only seen after extraction. |
