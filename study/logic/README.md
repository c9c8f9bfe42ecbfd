# One-shot loop study

This study runs the timing logic of `rtl/` inside ngspice around the transistor-level power stage, comparators, gate drivers and bias of `cells/rectifier.spice`, on the inductive link of `benches/link.tcl`. It reproduces the multiple pulsing of Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power Transfer Systems, Section III-A (Fig. 10), and shows that S_block removes it.

## Circuit

`rectifier_logic.spice` builds each side from the cell's `comparator` (its reference diode's source, ref, on gnd, as MB1 holds it outside the on window) and `gate_driver` and adds an NMOS (nfet_g5v0d10v5, 4 um / 0.5 um) from the comparator output to gnd, whose gate is S_block at the level of vctl. Without the one-shot that gate is held at 0 V, as the planned fault oneshot_removed_pulses does to the block. V_GN reaches the logic through an adc_bridge at vdc/2, and the comparator output through one at vctl/2. The logic's outputs return through dac_bridges.

The off-offset current of each side is a current source into the comparator's inject_off node, switched in while S_off_sample is high as the PMOS switch on S_off does. It stands for Mc1 and Mc2 with V_ea_off too low. When it is large enough, MN turns off while the drain current still flows, the body diode takes the current, and the comparator trips back once the current source is switched out.

The logic is built by Verilator and run through d_cosim. Verilator 5 with `--timing` carries the `#` delays of `fall_delay`, and `vlnggen --timing` compiles the ngspice shim so that it steps the model to each pending Verilog event, so XSPICE primitives were not needed. Verilator does not support separate rise and fall delays on a continuous assignment (it uses the first), which is why `fall_delay` schedules its own expiry. Both sides are in one top module, `rectifier_logic.v`, because the shim keeps its output state in static storage that two instances of one library would share.

## Running

    taskset -c 2,3 tclsh study/logic/oneshot.tcl [-out build/logic] [-cycles 60] [-ioff 30e-6]

The driver builds the library into the run folder (about 20 s, only when a Verilog source is newer), writes a header with `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, and runs the deck of `link::deck` twice, without and with S_block connected. Both runs start from the stored state of `benches/oppoint.csv` at tt, 3.0 V and 500 ohm. That state was made on the extracted block, and the schematic has no row, so it serves only as a near-steady start. Over the last ten cycles the schematic runs at 3.26 V to 3.27 V instead of 3.0 V. `pulses.py` counts the rising vdc/2 crossings of gn1 and gn2 in each of the last ten cycles with `pulses` of `post/waveforms.py`, and the driver prints `pulses_max_without` and `pulses_max_with`, each the count furthest from one (`worst_pulses`).

## Results

The figures below were run on the first active diode, before its driver was skewed toward the rising gate edge and before the comparator's reference gained its resistor; they have not been rerun on the reworked one.

With the default 60 cycles and 30 uA the driver took 117 s, running one simulation at a time (53 s without S_block, 61 s with it). The other currents were run with `-ioff`, at 46 s to 76 s a run. Every one of cycles 51 to 60 gave the count below on both gates.

| off-offset current | pulses per cycle without S_block | pulses per cycle with S_block |
|---|---|---|
| 10 uA | 1 | 1 |
| 20 uA | 2 | 1 |
| 30 uA | 2 | 1 |
| 50 uA | 3 | 1 |
| 100 uA | 4 | 1 |

At 30 uA, in cycle 60 without S_block, gn1 is high for 3.6 ns, low for 1.9 ns and high again for 1.4 ns, and vac1 crosses 0 V 0.9 ns after the second fall. With S_block gn1 is high once for 3.9 ns, vac1 stays below 0 V for 5.9 ns more while the body diode carries the rest of the current, and the gate stays low until the next cycle.

## Notes

d_cosim can't take back a step of the logic. When ngspice rejects a time step after the logic has run ahead, it prints "XSPICE time is behind vtime" and the logic keeps its later time. In the ten runs of the table this happened up to 98 times in a run, with the logic at most 82 ps ahead, and the run without S_block at 50 uA once issued an output about 14 ps after it was due ("output scheduled with impossible delay"). Both are small against T_GAP and T_BLOCK. The default run printed the first message four times, all in its first three cycles.
