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

The one-shot charges a MIM capacitor (cap_mim_m3_1, 2.8 um x 2.8 um) from one bias unit (W = 2 um, L = 2 um on vbp) once V_GN has fallen, and resets it while V_GN is high. The ramp drives the gates of two NMOS detectors (2 um and 6 um wide, L = 1 um), each against a second bias unit and preset high while V_GN is high. The trip points are NMOS thresholds and not a fraction of vctl, and the threshold-referenced bias follows an NMOS threshold too, so the width changes little with VDC. The wider detector trips a few ns earlier and ends S_hold through an inverter. The narrower one ends S_block through a Schmitt trigger, and S_block is the NOR of V_GN and the trigger's output. The non-overlap delay after the fall of V_GN is two inverters of 0.42 um by 1 um devices. S_hold is a three-input NOR (not S_block, the delayed gate, the early detector). S_on_sample is the NOR of V_GN, the delayed gate and S_block, with a 2 um NMOS on V_GN, so the on sample ends 0.4 ns to 0.9 ns after V_GN rises.

The layout (`layout/logic.tcl`) stacks four groups of devices, each an NMOS row and a PMOS row around a channel of metal4 tracks, with a metal3 column for every shared net and port. The ramp, both detectors and their squaring stages share the lowest group, so that no slow node reaches a column. The cell is 130.5 um by 117.3 um. It is clean in signoff's drc and lvs.

## Results of the logic cell

The `logic` bench (`benches/logic.tcl`) drives the extracted cell with gate pulses of 1 ns edges and 13 ns high at 13.56 MHz, with the bias of the block's schematic, 60 fF on S_hold, 30 fF on S_on_sample, and a 100 kohm pull-up on the comparator output. It prints the third cycle's edges, each taken through vdc/2. Figures from `signoff sim signoff/rectifier.toml logic --at vdd=1.8,2.5,3.0,3.3`:

| corner | VDC (V) | S_block (ns) | S_hold after V_GN falls (ns) | S_hold before S_block ends (ns) | S_on_sample after S_hold (ns) | S_on_sample end after V_GN rises (ns) |
|---|---|---|---|---|---|---|
| tt | 1.8 | 36.2 | 5.53 | 9.79 | 11.78 | 0.75 |
| tt | 2.5 | 32.4 | 5.06 | 8.16 | 9.07 | 0.55 |
| tt | 3.0 | 31.5 | 4.50 | 7.97 | 8.61 | 0.48 |
| tt | 3.3 | 31.3 | 4.17 | 8.02 | 8.57 | 0.45 |
| ss_hot | 1.8 | 43.9 | 5.25 | 12.77 | 15.00 | 0.92 |
| ss_hot | 2.5 | 40.0 | 4.84 | 11.04 | 12.11 | 0.66 |
| ss_hot | 3.0 | 38.8 | 5.00 | 10.80 | 11.56 | 0.57 |
| ss_hot | 3.3 | 38.4 | 4.88 | 10.82 | 11.46 | 0.54 |
| ff_cold | 1.8 | 29.0 | 5.82 | 7.53 | 9.19 | 0.63 |
| ff_cold | 2.5 | 25.9 | 4.55 | 6.20 | 6.95 | 0.48 |
| ff_cold | 3.0 | 25.3 | 3.72 | 6.09 | 6.62 | 0.42 |
| ff_cold | 3.3 | 25.4 | 3.36 | 6.18 | 6.63 | 0.40 |

S_block lies within 15 ns to 50 ns at every corner and VDC (review finding R8), 32.4 ns at tt and 2.5 V against the target of 30 ns. It rises 0.45 ns to 1.6 ns after V_GN falls. The project's rows `block_width`, `block_holds_output`, `hold_after_gate`, `hold_before_release`, `sample_after_hold` and `sample_end` hold these figures in `signoff run signoff/rectifier.toml`. The comparator output reads 25 mV to 53 mV while S_block is high.

The schematic gives 17.1 ns at tt and 3.3 V, so the extracted cell runs S_block 1.8 times longer. The ramp's own wiring adds 22 fF to the 17 fF of the capacitor and the detector gates, and the detector outputs carry about 25 fF each.

The cell draws too much current for the block. At ff_cold and 3.3 V the bench's vctl current is 68.6 uA, of which the bias takes 16.3 uA and the bench's loads about 4 uA, which leaves 48 uA for the logic of one side against the 15 uA that the plan gives it. The same run on the extracted netlist with its wiring capacitors removed reads 41.6 uA, so the wiring takes about 24 uA (540 fF switched each cycle, 82 fF on S_block, 67 fF on the delayed gate) and the devices with their junctions about 21 uA. The block's row `iq` (150 uA at 3.3 V) reads 72 uA to 84 uA now, so two such cells would break it. Narrower PMOS in the NOR gates (3 um instead of 6 um and 8 um) saved 5 uA and made the gate and on-sample edges 1.5 times slower, and drawing the rows closer (3 um between devices) saved 3 uA. The cell is therefore not placed in the block yet. It needs fewer and smaller gates and a denser layout first.

## Verilog against the transistor level

`rtl/adiode_logic_wave_tb.v` drives the Verilog with the same gate pulses as the `logic` bench and prints the same figures (`tests/test_rtl.py`, test_gate_waveform_of_the_logic_bench). The Verilog's parameters are the plan's T_BLOCK = 30 ns and T_GAP = 3 ns, and its gates have no delay.

| figure | Verilog | transistor level, tt, 2.5 V | transistor level, tt, 3.3 V |
|---|---|---|---|
| S_block (ns) | 30.0 | 32.4 | 31.3 |
| S_block after V_GN falls (ns) | 0.0 | 0.78 | 0.53 |
| S_hold after V_GN falls (ns) | 3.0 | 5.06 | 4.17 |
| S_hold (ns) | 24.0 | 20.0 | 19.7 |
| S_hold before S_block ends (ns) | 3.0 | 8.16 | 8.02 |
| S_on_sample after S_hold (ns) | 3.0 | 9.07 | 8.57 |
| S_on_sample end after V_GN rises (ns) | 0.0 | 0.55 | 0.45 |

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
