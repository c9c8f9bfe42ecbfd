# Active diode and its offsets

The compensation loops can only null the delays that the offset devices reach. The plan's first offset scheme did not reach the on edge at 1.8 V: ideal currents into the comparator of the extracted block brought the off edge within 1 ns but left the on-delay at 3.4 ns at ss_hot and 1.8 V whatever the current, and VCR at 0.862 (the plan, "Active diode"). This document gives the reworked active diode, the arithmetic of its offsets, the probes behind the choices, and the ceiling study: the extracted block with its offset controls forced by bench sources, before the OTAs exist.

## The cell adiode

`cells/rectifier.spice`, subckt `adiode`, ports vac gn vbp vdc vctl gnd v_ea_off v_ea_on s_off s_on s_block.

| part | devices | what it does |
|---|---|---|
| comparator | MN1 to MN4, MP1 to MP4 | push-pull common gate (Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power Transfer Systems, Section III); the reference diode MN1 returns to gnd through the node ref |
| off-offset | MC1 (8/1), MS1 (4/0.5) | current from vctl into inject_off while s_off is low, that is while the gate is high; more current trips the comparator earlier on a rising vac |
| on-offset | MC3 (2 x 8/1), MS3 (4/0.5), Rref (res_xhigh_po_0p35, 1.5 um, about 10.8 kohm at tt), MB1 (8/0.5) | current from vctl into ref while s_on is low; it lifts ref, and with it the common gate, by the current times Rref, which trips the comparator earlier on a falling vac. MB1 shorts ref to gnd whenever s_on is high |
| on-offset, fast part | MC4 (2/0.5), MS4 (4/0.5) | about half of MC3's current with V_ea at 0 V and as much near threshold, into the common gate inject_on itself in the same window, so that the gate follows ref within the window |
| output hold | MN5 (2/0.5) | holds the comparator output low while s_block is high |
| driver | four inverters on vdc | skewed toward the rising gate edge (`doc/sizing.md`) |

The plan's first on-offset put the current into the reference diode's own node. That node sits one gate-source voltage above gnd and takes current as a diode does, so each added microampere lifted it less, and the offset device had only vctl less that voltage to work in. Rref makes the lift linear (9.9 mV per microampere of MC3 alone, from the kit's sheet resistance), and MC3 drains into ref, a few hundred millivolts above gnd, so at 1.8 V it keeps more than 1 V across itself and its switch while ref stays under 0.8 V. The price is a static part: inside the on window the reference current I_b also flows through Rref, and the static trip point of the schematic cell at tt and 3.0 V is +93 mV with the window open and MC3 off, against +3 mV with it shut (the first operating points of the on- and off-offset cases of `tests/test_adiode.py`). That part only ever advances the turn-on; the 3 mV left across MB1 outside the window delay the turn-off by about 0.3 ns at 10 mV/ns.

The common gate must follow ref up within the window. The reference branch charges it with its own 9 uA only, into about 60 fF of gates and wire in the extracted cell, so it rose at about 0.15 V/ns: in the ceiling study's loop deck at ss_hot and 3.0 V, before MC4 was added and rerun for three cycles with V_ea_on held at vdc - 1.6 V, ref stood at 0.96 V within 1.2 ns of the window opening, while the common gate had risen by 0.49 V when the comparator tripped, and the turn-on stayed about 1.7 ns late (in the loop run itself, whose on loop had taken V_ea_on to 0 V). MC4 adds about half of MC3's current at full drive, and about as much near threshold, to the gate node directly; once the gate has caught up, that current flows through the reference diode and Rref and adds to the offset (about a sixth of it through the diode at tt and 3.0 V, below), which the loop takes up with the rest.

s_on is a clean logic phase from the timing logic. The logic makes it from S_on_sample through an inverter whose NMOS source is on vac, as the reference paper does (Section III-A), so that the on window opens only once vac has fallen within a threshold of gnd, and through two inverters after it (`study/ceiling/on_window.spice`). A switch gated by the vac-sourced node itself would follow vac down and open only once vac is under the switch's own threshold, which at 1.8 V leaves ref too little time to rise before the trip. The logic cell does not make s_on this way yet.

The plan names four offset devices, Mc1 to Mc4. Current into the comparator's mirror node hardly moves the off edge (the inject probe below), so the off edge has the one device MC1, the on edge has MC3 and MC4, and MB1 is the bypass of Rref.

### Layout

The block draws side 1's comparator, offset devices and driver once, as the cell `adiode`, with a track in its channel for every port, and places it for side 2 upside down (`layout/rectifier.tcl`). The block ties each side's V_ea, s_off and s_on to vctl at the vctl bus and s_block to gnd at the gnd bus, so the offset devices are held off until the OTAs and the logic are placed. The variant `rectifier_ea` of the ceiling study is the same drawing with those ties left out and the controls as pins. `layout/adiode.tcl` writes the cell out of the block's GDS for its own DRC and LVS in `signoff/rectifier.toml`. Both sides are DRC and LVS clean in the block and as the cell.

The cell is still drawn in the channel style of the first layout, and two of the plan's rules for it are not met yet:
- the offset nodes carry tens of femtofarads of wire, not a few (`python3 study/adiode/node_caps.py build/study/rc/rectifier_ea.spice`, the variant's extraction with wire resistance):

| side | inject_off (fF) | c1 (fF) | inject_on (fF) | c4 (fF) | ref (fF) | c3 (fF) | out (fF) |
|---|---|---|---|---|---|---|---|
| 1 | 30.6 | 16.7 | 49.8 | 13.0 | 42.6 | 17.5 | 53.5 |
| 2 | 30.6 | 16.7 | 49.8 | 13.0 | 42.6 | 17.5 | 53.5 |

- the driver's last stage sits in the group, not at MN's gate strap.

Reordering the rows of the channel layout does not get there. With the driver's last stage first in its row (so that gn leaves at the group's left end, toward MN's gate strap), the comparator's output stage above the driver's input, and the four offset devices above their switches in each of the 24 orders of the pairs, the router found room for 20 orders; `python3 study/adiode/hand.py` on each gave a comparator part of the on-delay of 3.84 ns to 4.01 ns at tt and 3.0 V against 3.73 ns for the drawn order, with 27 fF to 31 fF of wire on inject_off against 24 fF and 35 fF on the output against 41 fF (copies of the checkout under /tmp, not kept). In this style each net is a metal4 track the width of its devices' spread, and the small devices of the comparator spread over about 60 um of row. Getting the nodes down to a few fF takes a drawing of its own for the comparator and its offset devices, and is not done.

## Offset arithmetic

`tests/test_adiode.py` measures the static trip point of the schematic cell at tt and 3.0 V (a DC sweep of vac to the comparator output at vctl/2) with each offset device off and on, and compares the shift per microampere with a small-signal figure:

| offset | per microampere, simulated | hand figure | hand formula |
|---|---|---|---|
| off: current into inject_off | 6.1 mV | 6.4 mV | 1 / (gm + gmbs + gds) of MN2 at the trip point, 157 uS |
| on: current into ref, with MC4's into the common gate | 26.2 mV per microampere of MC3 (MC4 gives as much again, 1.02 of it, near threshold) | 27.0 mV | (I3 + I4) x Rref + I4 / gm of MN1, with Rref = 2 kohm/sq x (1.5 - 0.06) um / (0.35 - 0.06) um = 9.9 kohm |

Each test allows 20 %, which a factor of 2 in either figure or a swapped sense would fail.

In time, near the off edge vac rises at 7 mV/ns to 35 mV/ns (the plan's 7 to 12 mV/ns at 3.0 V, about 35 mV/ns at ss_hot and 1.8 V in the ceiling runs), so each microampere into inject_off is 0.2 ns to 0.9 ns at the trip point; at larger currents MN2 leaves weak inversion and each microampere buys less. On the falling edge vac moves at 60 mV/ns to 100 mV/ns, so each microampere into ref is 0.10 ns to 0.17 ns, linear to the headroom of MP1.

The average offset current is the peak current times its window over the period. The off window is the gate's conduction, about 10 ns of 73.7 ns. The on window runs from s_on's fall to the gate's rise: with the offsets on (source-gate voltage 1.2 V to 1.4 V) 4.3 ns to 5.3 ns at ss_hot and 1.8 V and 11 ns to 23 ns at 3.0 V and 3.3 V in the window probe below, whose vac falls at a constant 80 mV/ns (the block's sine falls faster at high VDC). So 30 uA of off current costs about 4 uA, and 30 uA of on current 2 uA at 1.8 V and up to 9 uA at 3.3 V. The ceiling study measures the sum as iq less the block's iq without offsets.

## Probes of the schematic

`python3 study/adiode/edges.py driver|inject|window` runs the cells of `cells/rectifier.spice` with their bias cell and the 1100 um MN as the gate load, and a vac ramp: down through 0 V at 80 mV/ns, and up through 0 V at 10 mV/ns. Delays in ns, from vac through 0 V to the comparator output through vctl/2 and on to the gate through vdc/2.

The driver of the cells against the first driver, no offsets:

| case | cmp_on (ns) | drv_on (ns) | on (ns) | cmp_off (ns) | drv_off (ns) | off (ns) |
|---|---|---|---|---|---|---|
| ss_hot, 1.8, gate_driver | 1.81 | 1.75 | 3.57 | 3.45 | 2.95 | 6.40 |
| ss_hot, 1.8, first_driver | 1.82 | 2.82 | 4.63 | 3.41 | 1.84 | 5.25 |
| tt, 3, gate_driver | 1.74 | 0.65 | 2.39 | 2.59 | 1.30 | 3.89 |
| tt, 3, first_driver | 1.73 | 1.14 | 2.88 | 2.57 | 0.81 | 3.38 |
| ff_cold, 3.3, gate_driver | 1.45 | 0.48 | 1.92 | 1.88 | 1.04 | 2.93 |
| ff_cold, 3.3, first_driver | 1.44 | 0.87 | 2.31 | 1.87 | 0.65 | 2.52 |
| ss_hot, 3.3, gate_driver | 2.18 | 0.72 | 2.90 | 3.24 | 1.51 | 4.76 |
| ss_hot, 3.3, first_driver | 2.17 | 1.32 | 3.49 | 3.23 | 0.87 | 4.10 |

Rise and fall of one inverter chain sum to about 4.6 ns at ss_hot and 1.8 V whatever the skew (the plan's probe found the same), so the skew moves delay from the on edge, where the offset is linear, to the off edge.

Ideal currents into inject_off or into the mirror node while the gate is high (the off edge), with the cells' driver:

| case | cmp_on (ns) | drv_on (ns) | on (ns) | cmp_off (ns) | drv_off (ns) | off (ns) |
|---|---|---|---|---|---|---|
| ss_hot, 1.8, none, 0 | 1.81 | 1.75 | 3.57 | 3.45 | 2.95 | 6.40 |
| ss_hot, 1.8, inject_off, 5e-06 | 1.81 | 1.75 | 3.57 | -1.18 | 2.92 | 1.73 |
| ss_hot, 1.8, inject_off, 1e-05 | 1.81 | 1.75 | 3.57 | -4.44 | 2.91 | -1.53 |
| ss_hot, 1.8, mirror, 5e-06 | 1.81 | 1.75 | 3.57 | 3.33 | 2.94 | 6.27 |
| ss_hot, 1.8, mirror, 1e-05 | 1.81 | 1.75 | 3.57 | 3.52 | 2.94 | 6.46 |
| tt, 3, none, 0 | 1.74 | 0.65 | 2.39 | 2.59 | 1.30 | 3.89 |
| tt, 3, inject_off, 5e-06 | 1.74 | 0.65 | 2.39 | -0.45 | 1.26 | 0.81 |
| tt, 3, inject_off, 1e-05 | 1.74 | 0.65 | 2.39 | -2.75 | 1.25 | -1.50 |
| tt, 3, mirror, 5e-06 | 1.74 | 0.65 | 2.39 | 2.53 | 1.30 | 3.82 |
| tt, 3, mirror, 1e-05 | 1.74 | 0.65 | 2.39 | 2.46 | 1.30 | 3.76 |
| ff_cold, 3.3, none, 0 | 1.45 | 0.48 | 1.92 | 1.88 | 1.04 | 2.93 |
| ff_cold, 3.3, inject_off, 5e-06 | 1.45 | 0.48 | 1.92 | -0.18 | 1.02 | 0.84 |
| ff_cold, 3.3, inject_off, 1e-05 | 1.45 | 0.48 | 1.92 | -1.84 | 1.01 | -0.84 |
| ff_cold, 3.3, mirror, 5e-06 | 1.45 | 0.48 | 1.92 | 1.84 | 1.04 | 2.88 |
| ff_cold, 3.3, mirror, 1e-05 | 1.45 | 0.48 | 1.92 | 1.79 | 1.04 | 2.83 |
| ss_hot, 3.3, none, 0 | 2.18 | 0.72 | 2.90 | 3.24 | 1.51 | 4.76 |
| ss_hot, 3.3, inject_off, 5e-06 | 2.18 | 0.72 | 2.90 | -1.00 | 1.46 | 0.46 |
| ss_hot, 3.3, inject_off, 1e-05 | 2.18 | 0.72 | 2.90 | -4.10 | 1.44 | -2.66 |
| ss_hot, 3.3, mirror, 5e-06 | 2.18 | 0.72 | 2.90 | 3.12 | 1.52 | 4.64 |
| ss_hot, 3.3, mirror, 1e-05 | 2.18 | 0.72 | 2.90 | 3.00 | 1.53 | 4.53 |

The whole cell, with V_ea_off and V_ea_on at vdc less the voltage in the case column, S_off from an inverter on the gate and S_on from `study/ceiling/on_window.spice`; the last column is the on window, from s_on's fall through vctl/2 to the gate's rise through vdc/2:

| case | cmp_on (ns) | drv_on (ns) | on (ns) | cmp_off (ns) | drv_off (ns) | off (ns) | window (ns) |
|---|---|---|---|---|---|---|---|
| ss_hot, 1.8, 0 | 1.02 | 1.77 | 2.78 | 4.44 | 3.03 | 7.47 | 10.86 |
| ss_hot, 1.8, 1.2 | -4.46 | 1.74 | -2.72 | -5.81 | 2.96 | -2.85 | 5.34 |
| ss_hot, 1.8, 1.3 | -5.22 | 1.74 | -3.48 | -9.44 | 2.98 | -6.45 | 4.59 |
| ss_hot, 1.8, 1.4 | -5.48 | 1.74 | -3.74 | -12.35 | 3.04 | -9.31 | 4.33 |
| tt, 3, 0 | 0.84 | 0.65 | 1.49 | 3.14 | 1.30 | 4.45 | 22.52 |
| tt, 3, 1.2 | -3.27 | 0.64 | -2.63 | -1.53 | 1.26 | -0.27 | 18.39 |
| tt, 3, 1.3 | -6.63 | 0.63 | -5.99 | -5.11 | 1.25 | -3.86 | 15.03 |
| tt, 3, 1.4 | -10.45 | 0.63 | -9.81 | -8.74 | 1.25 | -7.49 | 11.21 |
| ff_cold, 3.3, 0 | 0.47 | 0.47 | 0.95 | 2.30 | 1.05 | 3.35 | 25.31 |
| ff_cold, 3.3, 1.2 | -2.00 | 0.47 | -1.53 | 0.38 | 1.02 | 1.41 | 22.83 |
| ff_cold, 3.3, 1.3 | -4.99 | 0.47 | -4.52 | -2.48 | 1.00 | -1.47 | 19.84 |
| ff_cold, 3.3, 1.4 | -8.93 | 0.46 | -8.47 | -5.77 | 1.00 | -4.78 | 15.89 |
| ss_hot, 3.3, 0 | 1.37 | 0.72 | 2.09 | 3.89 | 1.53 | 5.42 | 26.69 |
| ss_hot, 3.3, 1.2 | -6.36 | 0.71 | -5.65 | -6.50 | 1.44 | -5.06 | 18.94 |
| ss_hot, 3.3, 1.3 | -9.99 | 0.71 | -9.29 | -10.59 | 1.44 | -9.15 | 15.31 |
| ss_hot, 3.3, 1.4 | -12.83 | 0.71 | -12.12 | -14.55 | 1.44 | -13.12 | 12.47 |

## Offset branch currents

`python3 study/adiode/branches.py` takes each offset branch of the cell (its current device and its window switch) on its own, with V_ea at 0 V, the window open and the drain held at 0.5 V, and gives its current beside that of the current device alone. `tests/test_branches.py` compares the off branch at tt and 1.8 V with the square law of its switch, gm (V_SG - V_th) / 2 from the switch's own operating point, within 30 %.

| point | off: XMC1 and XMS1 (uA) | XMC1 alone (uA) | on, into ref: XMC3 and XMS3 (uA) | XMC3 alone (uA) | on, into the gate: XMC4 and XMS4 (uA) | XMC4 alone (uA) |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 53.2 | 98.1 | 74.8 | 196.2 | 36.6 | 60.6 |
| tt, 3 V | 252.4 | 473.7 | 341.2 | 947.4 | 163.5 | 245.9 |
| tt, 3.3 V | 317.3 | 595.8 | 426.1 | 1191.5 | 204.1 | 302.3 |
| ss_hot, 1.8 V | 49.0 | 93.4 | 68.3 | 186.9 | 33.5 | 54.6 |
| ss_hot, 3 V | 202.9 | 389.7 | 275.2 | 779.5 | 132.3 | 201.8 |
| ss_hot, 3.3 V | 253.4 | 486.7 | 341.9 | 973.4 | 164.0 | 247.5 |
| ff_cold, 1.8 V | 61.5 | 109.3 | 87.2 | 218.6 | 42.7 | 71.0 |
| ff_cold, 3 V | 316.8 | 575.4 | 425.3 | 1150.8 | 203.6 | 299.5 |
| ff_cold, 3.3 V | 398.7 | 723.7 | 530.9 | 1447.4 | 254.4 | 367.1 |

The switches were first 1 um wide. With the source on the current device's drain, such a switch has only vctl less that device's drop as its source-gate voltage, and the same probe on those sizes gave the branch a quarter of the device's current at every point: 24.6 uA of MC1's 98.1 uA and 27.9 uA of MC3's 196.2 uA at tt and 1.8 V, 21.7 uA and 24.5 uA at ss_hot and 1.8 V. The switches are now 4 um wide, which gives the branch 0.4 to 0.6 of the device's current at 1.8 V, and MC4 is 2 um wide so that the fast part keeps about half of MC3's current at full drive. The ceiling study below is run on these sizes.

## The on-delay of the extracted cell against a hand estimate

`python3 study/adiode/hand.py` extracts `build/gds/adiode.gds` with capacitance on every net (no wire resistance), runs its on edge at tt and 3.0 V as the probes do, and sets beside it a hand estimate from the stage currents and node capacitances (the script's header gives the formulas: an exponential current in MN2 and MN3 from their source transconductance for the comparator, C vdd / 2I for each driver stage):

| part | simulated (ns) | hand (ns) | ratio |
|---|---|---|---|
| comparator | 3.73 | 2.47 | 1.51 |
| driver | 0.88 | 0.54 | 1.65 |
| on-delay | 4.62 | 3.01 | 1.53 |

MN2 at vac = 0 V: 8.97 uA, g_s 157.7 uS, tau 0.711 ns; inject_off 27.0 fF (23.6 fF of wire), output 48.1 fF (41.3 fF of wire), inject_off let go after 1.62 ns

| node | wire (fF) | total (fF) | current (uA) | hand delay (ns) |
|---|---|---|---|---|
| n1 | 18.0 | 41.8 | 547 | 0.11 |
| n2 | 26.0 | 128.0 | 1097 | 0.18 |
| n3 | 48.0 | 422.0 | 10791 | 0.06 |
| gn | 66.3 | 1936.3 | 15486 | 0.19 |

The estimate is 1.5 times short, within the factor of 2 that the cross-check is meant to catch. The simulated comparator of the extracted cell takes 3.73 ns, against 1.74 ns for the schematic: the wire on inject_off and the output (24 fF and 41 fF in this extraction) is slow work for a 9 uA reference.

## Intrinsic delays, before and after

Before is the block of commit cf77480, the power bench on its netlist with wire resistance from its stored states (`signoff sim signoff/rectifier.toml power --at vdd=1.8,2.5,3.0,3.3 --at rl=500 -j 2` on a checkout of that commit). After is this block with its offset devices held off, the power rows of `signoff run signoff/rectifier.toml -j 4` from this block's 21 settled states (`build/signoff/rectifier/spec/power/*/command.log`). Signed delays in ns, positive late.

| point, 500 ohm | off-delay before | on-delay before | PCE before (%) | off-delay after | on-delay after | PCE after (%) | VCR after | reverse current after (mA) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | +9.32 | +6.14 | 60.6 | +32.40 | +4.79 | 41.7 | 0.701 | 51.6 |
| tt, 2.5 V | +7.03 | +4.41 | 71.6 | +11.39 | +3.49 | 57.1 | 0.775 | 69.5 |
| tt, 3 V | +6.25 | +3.96 | 76.0 | +9.57 | +3.20 | 64.9 | 0.803 | 75.2 |
| tt, 3.3 V | +5.76 | +3.80 | 78.2 | +8.53 | +3.11 | 69.5 | 0.817 | 75.1 |
| ss_hot, 1.8 V | +13.59 | +7.08 | 50.3 | -19.89 | +5.42 | 28.9 | 0.658 | 51.4 |
| ss_hot, 2.5 V | +8.86 | +5.25 | 62.2 | +18.68 | +4.01 | 40.8 | 0.728 | 82.8 |
| ss_hot, 3 V | +7.79 | +4.75 | 67.7 | +13.64 | +3.68 | 49.1 | 0.759 | 92.8 |
| ss_hot, 3.3 V | +7.17 | +4.57 | 70.8 | +11.74 | +3.59 | 54.9 | 0.776 | 94.1 |
| ff_cold, 1.8 V | +7.33 | +5.27 | 69.2 | +12.77 | +4.21 | 55.0 | 0.747 | 46.3 |
| ff_cold, 2.5 V | +6.00 | +3.75 | 77.7 | +8.98 | +3.06 | 68.3 | 0.814 | 59.4 |
| ff_cold, 3 V | +5.32 | +3.37 | 80.9 | +7.74 | +2.81 | 74.3 | 0.837 | 63.3 |
| ff_cold, 3.3 V | +4.88 | +3.24 | 82.5 | +6.95 | +2.74 | 77.5 | 0.849 | 63.2 |

The on-delay fell by 0.5 ns to 1.7 ns at every point. The off-delay rose by 2.1 ns to 5.4 ns at ff_cold and by 2.8 ns to 23 ns at tt and ss_hot; at ss_hot and 1.8 V the bench reads the gate falling 20 ns before the drain current's zero crossing, which was not looked into further. The driver's skew moved about 1 ns from the rising to the falling edge (the driver probe above); the rest is the comparator's off trip, whose output node carries 41 fF of wire in this cell against a bias of 9 uA (`hand.py`). With the offsets held off this block loses 5 to 21 points of PCE against before; the off loop has to take this back. The late turn-off grows fastest as VDC falls, which is what makes this block's VDC so steep in the primary amplitude near its rows (below).

## Making the stored states of this block

All 21 keys are settled on this block (`benches/oppoint.csv`): `make oppoint JOBS=7` measured the input capacitance at tt, 3.0 V and 500 ohm (85.620 pF, then 85.668 pF with C2 made from it, within the 0.5 pF rule, so C2 is 373.532 pF) and settled 20 keys in its two sweeps. At tt, 1.8 V and 2 kohm a regulated pass did not end within the bench's 90 minutes, and the same pass rerun on its own with signoff's ngspice settings had not ended after 19 minutes (11 minutes without them), so that key's row was seeded with the state of its first trim pass at the secant's amplitude (0.33954 V), and `python3 benches/collect_oppoint.py -j 7 --collect` settled it and wrote the table. Three things stood in the way, and `benches/README.md` gives the runs:

- **Spurious bias solutions.** The extracted bias had operating points with 1.85 mA into vctl and the bias line at 0.13 V, or -1.35 mA with the line at 2.62 V, which the restored operating points found at tt and 3.0 V to 3.3 V, and in which one regulated pass at tt, 3.0 V and 500 ohm settled with 1.97 mA of iq. They were operating points of the joint between the two drawn segments of the bias's 50 um resistor, near 1e14 V, where the kit's voltage coefficient makes a segment's resistance negative; the schematic, whose resistor is one device, has none. `post/reduce.py` now joins such segments into one device, as LVS does (`doc/layout.md`), and the power run at tt, 3.3 V and 500 ohm that had read iq 2042 uA reads 89 uA.
- **A slow envelope mode.** The block with its offsets held off and the link swing VDC with a period of 110 to 125 cycles. At ss_hot and 3.3 V it decays with a time constant of 66 cycles, at ss_hot and 3.0 V with 690 to 1070 cycles, and at tt, 1.8 V and 2 kohm not at all: ten-cycle means between 1.773 V and 1.829 V after 1200 cycles at a fixed amplitude. Near these points VDC moves 15 V to 30 V per volt of primary, against about 4.5 for VDC over the amplitude: the uncompensated block's delays fall as VDC rises, so more VDC makes it more efficient. The oppoint bench's regulated pass now takes a damping term, the rate of change of VDC, off the amplitude, and a key that once needs it is given it from then on. The mode is the uncompensated block's; whether the closed loops damp it is a question for the loop bench.
- **The bias at a restart.** Left to its operating point, the bias started 30 mV to 50 mV under its running value, and at ss_hot and 3.0 V that carried VDC 12 mV to 17 mV low for tens of cycles, which the 30-cycle power rows cannot absorb at these points. The layout now labels the bias's inner nets, the table stores them, and a restart holds them with the bias line.

The block starts from rest on the link (`make startup`, `benches/README.md`). While the bias is off, its hold ties both comparator outputs low through S_block (`doc/sizing.md`), so the block rectifies passively until the bias runs. Both gates then switch once a cycle from cycle 21 to 72 of the start, and VDC ends within 4.3 % of the stored state, except at tt, 1.8 V and 2 kohm, where the envelope mode carries VDC from 3.1 V down to about 1.4 V and the active diodes collapse it about every 100 cycles (`doc/sizing.md`, "Start from rest").

## Ceiling study

`make ceiling` (`study/ceiling/README.md`): the extracted variant with each side's V_ea forced, S_off, S_block and S_on_sample from the schematic logic on its own supply and S_on from the on window, the primary regulated to the row's VDC. Ideal sampled loops find the loops' settling points (vac at 0 V as the gate falls, and 0.2 ns after the gate rises), and a step of 30 mV either way on the on voltages the V_ea of highest PCE. The table is `study/ceiling/ceiling.md`, made on the sizes above by `make ceiling JOBS=4` from the 21 settled states of `benches/oppoint.csv` as committed with this section, each run restored with the bias's inner nets held.

V_ea is given as vdc less V_ea, the source-gate voltage of the offset devices (V). off-delay and on-delay are signed, positive late; reverse is the reverse current; offsets is iq less the block's iq at the same point without offsets (its row in benches/oppoint.csv), both sides together. A point marked unsettled missed the VDC or single-pulse rule of study/ceiling/post.py; "none" is an edge the power post step did not find.

| point | V_ea at | V_ea_off 1 | V_ea_off 2 | V_ea_on 1 | V_ea_on 2 | off-delay (ns) | on-delay (ns) | PCE (%) | VCR | reverse (mA) | iq (uA) | offsets (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 500 ohm | loops' settling point | 1.798 | 1.798 | 1.799 | 1.799 | +2.13 | +2.61 | 84.8 | 0.884 | 8.2 | 88 | 13 |
| tt, 1.8 V, 500 ohm | best PCE | 1.798 | 1.798 | 1.803 | 1.803 | +2.13 | +2.61 | 84.8 | 0.884 | 8.2 | 88 | 13 |
| tt, 3 V, 500 ohm | loops' settling point (unsettled) | 1.387 | 1.388 | 1.360 | 1.359 | +0.42 | none | 90.0 | 0.951 | 5.8 | 104 | 19 |
| tt, 3 V, 500 ohm | best PCE | 1.387 | 1.388 | 1.330 | 1.329 | +0.49 | +0.13 | 89.9 | 0.951 | 6.3 | 103 | 17 |
| tt, 3.3 V, 500 ohm | loops' settling point (unsettled) | 1.385 | 1.385 | 1.356 | 1.355 | +0.43 | none | 90.1 | 0.954 | 6.7 | 111 | 22 |
| tt, 3.3 V, 500 ohm | best PCE | 1.385 | 1.385 | 1.326 | 1.325 | +0.48 | +0.15 | 90.1 | 0.953 | 7.1 | 109 | 19 |
| ss_hot, 1.8 V, 500 ohm | failed: no run is settled |  |  |  |  |  |  |  |  |  |  |  |
| ss_hot, 3 V, 500 ohm | loops' settling point | 1.373 | 1.375 | 1.382 | 1.381 | +0.38 | -0.21 | 89.0 | 0.940 | 5.1 | 106 | 22 |
| ss_hot, 3 V, 500 ohm | best PCE | 1.373 | 1.375 | 1.352 | 1.351 | +0.44 | -0.04 | 89.0 | 0.940 | 5.3 | 105 | 21 |
| ss_hot, 3.3 V, 500 ohm | loops' settling point | 1.365 | 1.367 | 1.355 | 1.353 | +0.40 | -0.21 | 89.2 | 0.943 | 5.9 | 111 | 25 |
| ss_hot, 3.3 V, 500 ohm | best PCE | 1.365 | 1.367 | 1.355 | 1.353 | +0.40 | -0.21 | 89.2 | 0.943 | 5.9 | 111 | 25 |
| ff_cold, 1.8 V, 500 ohm | loops' settling point | 1.752 | 1.755 | 1.794 | 1.794 | +0.41 | +1.67 | 87.4 | 0.921 | 2.7 | 94 | 15 |
| ff_cold, 1.8 V, 500 ohm | best PCE | 1.753 | 1.756 | 1.804 | 1.804 | +0.36 | +1.64 | 87.4 | 0.922 | 4.3 | 94 | 15 |
| ff_cold, 3 V, 500 ohm | loops' settling point | 1.392 | 1.391 | 1.358 | 1.358 | +0.46 | -0.20 | 90.4 | 0.959 | 6.6 | 109 | 19 |
| ff_cold, 3 V, 500 ohm | best PCE | 1.392 | 1.391 | 1.358 | 1.358 | +0.46 | -0.20 | 90.4 | 0.959 | 6.6 | 109 | 19 |
| ff_cold, 3.3 V, 500 ohm | loops' settling point | 1.390 | 1.389 | 1.361 | 1.361 | +0.47 | -0.20 | 90.5 | 0.961 | 7.6 | 116 | 21 |
| ff_cold, 3.3 V, 500 ohm | best PCE | 1.390 | 1.390 | 1.361 | 1.361 | +0.47 | -0.20 | 90.5 | 0.961 | 7.5 | 116 | 21 |
| tt, 1.8 V, 2000 ohm | failed: no run is settled |  |  |  |  |  |  |  |  |  |  |  |

Two points gave no settled run. Their figures at the loops' settling point (220 cycles, `build/ceiling/*/spec/ceiling/*/ceiling_rows.csv`) are:

| point | V_ea_off, V_ea_on (V) | off-delay (ns) | on-delay (ns) | PCE (%) | VCR | reverse (mA) | VDC error (mV) |
|---|---|---|---|---|---|---|---|
| ss_hot, 1.8 V, 500 ohm | 1.869, 1.871 (0 V of V_ea) | +2.90 | +3.00 | 82.4 | 0.865 | 11.2 | 71 |
| tt, 1.8 V, 2000 ohm | 1.882, 1.860 (0 V of V_ea) | +2.10 | +0.45 | 73.5 | 0.961 | 8.2 | 114 |

Their runs at fixed V_ea from there missed the row's VDC by 12.7 mV (ss_hot) and 25.1 mV (tt, 2 kohm), with VDC moving 9.2 mV and 18.0 mV over the measured cycles: at both, V_ea is at 0 V and the amplitude regulation of the deck does not bring VDC onto the row in 40 cycles.

Against the targets, at the loops' settling points:

| target | 3.0 V and 3.3 V | 1.8 V |
|---|---|---|
| VCR at least 0.89 at 500 ohm | met at every corner: 0.940 to 0.961 | met at ff_cold (0.921); missed at tt (0.884) and ss_hot (0.865, unsettled) |
| PCE at least 84 % at 3.0 V | met: 89.0 % (ss_hot), 90.0 % (tt), 90.4 % (ff_cold) | |
| off-delay within 0.5 ns | met: +0.38 ns to +0.47 ns | met at ff_cold (+0.41 ns); missed at tt (+2.13 ns) and ss_hot (+2.90 ns, unsettled), V_ea_off at 0 V |
| on-delay within 0.5 ns | met at ss_hot and ff_cold (-0.21 ns to -0.20 ns); at tt the settling run found no on edge, and 30 mV lower read +0.13 ns and +0.15 ns | missed: +2.61 ns (tt), +1.67 ns (ff_cold), +3.00 ns (ss_hot, unsettled), V_ea_on at 0 V at tt and ss_hot |
| reverse current at most 5 mA | missed: 5.1 mA to 7.6 mA | met at ff_cold (2.7 mA); missed at tt (8.2 mA) and ss_hot (11.2 mA) |
| offset current at most 10 uA per side | met at tt and ff_cold at 3.0 V (19 uA for both sides); missed at 3.3 V (21 uA to 25 uA) and at ss_hot and 3.0 V (22 uA) | met at tt (13 uA) and ff_cold (15 uA) |

At tt and ss_hot and 1.8 V both loops run their offset devices to V_ea = 0 V. What is left is the extracted cell's own delay: the comparator, whose output carries 41 fF of wire and whose injection nodes 31 fF to 50 fF (`node_caps.py`, `hand.py`), and the driver's rising edge (1.75 ns at ss_hot and 1.8 V in the schematic probe). At ff_cold and 1.8 V the off loop settles and the on loop stops at 1.67 ns. At 3.0 V and 3.3 V the off loop settles with +0.4 ns to +0.5 ns of late turn-off, which sets the reverse current over 5 mA. Against the last session's run on unsettled states for three points, ff_cold now gives figures at every VDC (the stored states hold the bias's inner nets, and the joined bias resistor removed the operating points near 1e14 V), and the rows that were there before read within 0.01 in VCR and 0.05 ns in delay.
