# Timing logic and sampling

Each active diode derives its sampling, hold and blocking phases from its own power NMOS gate V_GN (gn1 or gn2), after Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power Transfer Systems, Section III-A. The logic is written twice: in Verilog (`rtl/`, see its README) for studies, and at transistor level in the subcircuit `logic` of `cells/rectifier.spice`, which is signed off as its own cell until it is placed in the block. The sampling paths are the cell `sample_hold` (`cells/sample_hold.spice`). Neither cell is placed in the block yet.

## Phases

| signal | rises | falls |
|---|---|---|
| S_off_sample | with V_GN (it is V_GN) | with V_GN |
| S_block | at the fall of V_GN | when the one-shot ramp trips |
| S_hold | a non-overlap delay after V_GN falls | a non-overlap time before S_block falls |
| S_on_sample | when S_block falls | with the rise of V_GN |
| S_off, S_on | complements of S_off_sample and S_on_sample | |

While S_block is high an NMOS holds the comparator output low, so MN can't turn on again in the same cycle (the reference paper's multiple pulsing, Section III-A). S_hold copies both first sampling capacitors onto the second ones once a cycle, after the off sample is taken and before the on path starts to track again. It ends before S_block does, because the gate may turn on again as soon as S_block lets go of the comparator output.

## Transistor-level logic

The one-shot charges a MIM capacitor (cap_mim_m3_1, 2.8 um x 2.8 um) from one bias unit (W = 2 um, L = 2 um on vbp) once V_GN has fallen, and resets it while V_GN is high. The ramp drives the gates of two NMOS detectors (2 um and 6 um wide, L = 1 um), each against a second bias unit and preset high while V_GN is high. Each detector's load is switched off by the detector's own squared output once it has tripped, so it draws no current from the trip to the next turn-on. The trip points are NMOS thresholds and not a fraction of vctl, and the threshold-referenced bias follows an NMOS threshold too, so the width changes little with VDC. The wider detector trips a few ns earlier and ends S_hold through an inverter. The narrower one ends S_block through a Schmitt trigger, and S_block is the NOR of V_GN and the trigger's output. The non-overlap delay after the fall of V_GN is two inverters of 0.42 um by 1 um devices. S_hold is a three-input NOR (not S_block, the delayed gate, the early detector). S_on_sample is the NOR of V_GN, the delayed gate and S_block, with a 2 um NMOS on V_GN, so the on sample ends 0.34 ns to 0.81 ns after V_GN rises.

The layout (`layout/logic.tcl`) stacks four groups of devices, each an NMOS row and a PMOS row around a channel of metal4 tracks, with a metal3 column for every shared net and port. The ramp, both detectors and their squaring stages share the lowest group, so that no slow node reaches a column. Devices sit 3 um apart. The cell is 125.5 um by 111.3 um. It is clean in signoff's drc and lvs.

## Results of the logic cell

The `logic` bench (`benches/logic.tcl`) drives the extracted cell with gate pulses of 1 ns edges and 13 ns high at 13.56 MHz, with the bias of the block's schematic, 60 fF on S_hold, 30 fF on S_on_sample, and a 100 kohm pull-up on the comparator output. It prints the third cycle's edges, each taken through vdc/2. Figures from `signoff sim signoff/rectifier.toml logic --at vdd=1.8,2.5,3.0,3.3`:

| corner | VDC (V) | S_block (ns) | S_hold after V_GN falls (ns) | S_hold before S_block ends (ns) | S_on_sample after S_hold (ns) | S_on_sample end after V_GN rises (ns) |
|---|---|---|---|---|---|---|
| tt | 1.8 | 35.0 | 6.67 | 9.41 | 11.80 | 0.67 |
| tt | 2.5 | 31.7 | 5.44 | 7.95 | 9.11 | 0.49 |
| tt | 3.0 | 30.8 | 4.67 | 7.81 | 8.65 | 0.42 |
| tt | 3.3 | 30.8 | 4.27 | 7.87 | 8.60 | 0.39 |
| ss_hot | 1.8 | 42.4 | 6.83 | 12.30 | 15.01 | 0.81 |
| ss_hot | 2.5 | 39.3 | 5.67 | 10.77 | 12.17 | 0.58 |
| ss_hot | 3.0 | 38.3 | 5.46 | 10.59 | 11.61 | 0.51 |
| ss_hot | 3.3 | 38.0 | 5.23 | 10.62 | 11.52 | 0.47 |
| ff_cold | 1.8 | 27.9 | 6.43 | 7.22 | 9.21 | 0.58 |
| ff_cold | 2.5 | 25.2 | 4.70 | 6.03 | 6.97 | 0.43 |
| ff_cold | 3.0 | 24.7 | 3.76 | 5.95 | 6.63 | 0.37 |
| ff_cold | 3.3 | 24.8 | 3.38 | 6.05 | 6.64 | 0.34 |

S_block lies within 15 ns to 50 ns at every corner and VDC (review finding R8), 30.8 ns at tt and 3.0 V against the target of 30 ns. It rises 0.58 ns to 2.3 ns after V_GN falls, the longest at ss_hot and 1.8 V. The project's rows `block_width`, `block_holds_output`, `hold_after_gate`, `hold_before_release`, `sample_after_hold` and `sample_end` hold these figures in `signoff run signoff/rectifier.toml`. The comparator output reads 25 mV to 53 mV while S_block is high.

The schematic gives 14.0 ns at ff_cold and 3.3 V, so the extracted cell runs S_block 1.8 times longer. The ramp's own wiring adds about 19 fF to the capacitor's 18 fF.

The cell draws too much current for the block. At ff_cold and 3.3 V the bench's vctl current is 59.4 uA, of which the bias takes 16.3 uA and the bench's loads about 4 uA, which leaves 39 uA for the logic of one side against the 15 uA that the plan gives it. The schematic leaves 10.5 uA, and the extracted netlist with its wiring capacitors removed 11.4 uA, so about 28 uA is wiring. The channel router runs every net of a group on a metal4 track 0.5 um from its neighbours across the whole group, and the shared nets on metal3 columns. That gives about 600 fF on the switching nets (87 fF on S_block, 77 fF on the delayed gate), much of it coupling between signals (19 fF from V_GN to S_block, 14 fF from the early detector's output to the delayed gate). The block's row `iq` (150 uA at 3.3 V) reads 72 uA to 84 uA now, so two such cells would break it. The cell is therefore not placed in the block yet. It needs a denser layout with short wires on the switching nets first.

## Verilog against the transistor level

`rtl/adiode_logic_wave_tb.v` drives the Verilog with the same gate pulses as the `logic` bench and prints the same figures (`tests/test_rtl.py`, test_gate_waveform_of_the_logic_bench). The Verilog's parameters are the plan's T_BLOCK = 30 ns and T_GAP = 3 ns, and its gates have no delay.

| figure | Verilog | transistor level, tt, 2.5 V | transistor level, tt, 3.3 V |
|---|---|---|---|
| S_block (ns) | 30.0 | 31.7 | 30.8 |
| S_block after V_GN falls (ns) | 0.0 | 1.02 | 0.69 |
| S_hold after V_GN falls (ns) | 3.0 | 5.44 | 4.27 |
| S_hold (ns) | 24.0 | 19.3 | 19.3 |
| S_hold before S_block ends (ns) | 3.0 | 7.95 | 7.87 |
| S_on_sample after S_hold (ns) | 3.0 | 9.11 | 8.60 |
| S_on_sample end after V_GN rises (ns) | 0.0 | 0.49 | 0.39 |

The order of the edges is the same. The transistor level has two non-overlap times where the Verilog has one T_GAP: the delayed gate at the start of S_hold, and the difference of the two detectors' trip points at its end, which grows with the width of S_block.

The loop study (`study/logic/`, its README) runs the same Verilog through d_cosim around the transistor-level power stage, comparators and drivers, and shows two to four gate pulses a cycle without S_block and one with it.

## Sample and hold

Each sampling path is an NMOS switch (nfet_g5v0d10v5, 20 um by 0.5 um) with two 10 um dummies on the inverted phase, onto C1, and a 4 um transfer switch on S_hold with 2 um dummies onto C2. C1 and C2 are four cap_mim_m3_1 units of 5.44 um by 5.44 um, 0.250 pF at tt. The reference paths sample gnd through identical switches and capacitors on the same phases, and the inverted phases come from inverters on vctl inside the cell. The sizes, the reason for a switch wider than the plan's 8.4 um, the hand calculation and the stimulus are in the sampler bench's section of `benches/README.md`.

The `sampler` bench (`benches/sampler.tcl`, `post/sampler.py`) ramps vac through 0 V at 10 mV/ns while gn falls in 1.1 ns through vdd/2 at the same instant, and prints the effective sample time from the difference of the signal and reference held values. Figures of the extracted cell from `signoff sim signoff/rectifier.toml sampler --at vdd=1.8,3.3`, with the schematic's in brackets (`--schematic`):

| corner | VDC (V) | sample time (ns) | held error (mV) | after S_hold (mV) | injection on C1 alone (mV) |
|---|---|---|---|---|---|
| tt | 1.8 | -0.130 (-0.136) | -1.30 | -0.97 | 28.4 |
| tt | 3.3 | 0.135 (0.121) | 1.35 | 1.76 | 95.7 |
| ss_hot | 1.8 | -0.164 (-0.159) | -1.64 | -1.38 | 20.8 |
| ss_hot | 3.3 | 0.096 (0.089) | 0.96 | 1.30 | 78.8 |
| ff_cold | 1.8 | -0.095 (-0.109) | -0.95 | -0.56 | 37.3 |
| ff_cold | 3.3 | 0.168 (0.149) | 1.68 | 2.18 | 113.2 |

A positive sample time is later than the gate's vdd/2 crossing. The row `sample_time` holds its magnitude to 0.2 ns at every corner on the extracted cell, and every point meets it (review finding R1). The hand calculation at tt and 3.3 V gives +0.128 ns.

The dummies leave 20 mV to 115 mV of injected charge on C1, which the reference path cancels, so mismatch between a path and its reference shows up as sample time. Forty mismatch samples of the extracted cell at tt (`signoff sim signoff/rectifier.toml sampler --samples 40 --corner tt --at vdd=1.8,3.3`, signoff's fixed seeds) read -0.128 ns with a standard deviation of 0.023 ns at 1.8 V (worst -0.176 ns) and 0.135 ns with 0.014 ns at 3.3 V (worst 0.168 ns). No sample passes 0.2 ns. This is a score and not a gate. The row off_delay_mc will hold the loop's residual delay under mismatch once the loops are built.

The layout (`layout/sample_hold.tcl`) draws each switch with its dummies as one `kawlay::switch` and each capacitor as a 2 x 2 `kawlay::mim` array in a ring of dummy units on gnd. Each sampling switch, its transfer switch and its two capacitors form a column, four columns across and the capacitors two rows high, over a channel of metal4 tracks for the supplies, vac and the phases. The cell is 134.4 um by 103.1 um and is clean in signoff's drc and lvs. Magic warns that each switch's dummy gates miss a terminal, which a lone `kawlay::switch` does too. LVS matches all 38 devices.
