# Timing logic

Each active diode derives its sampling, hold and blocking phases from its own power NMOS gate V_GN, after Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power Transfer Systems, Section III-A (Fig. 9 and Fig. 10). `adiode_logic` holds the logic of one side. Its delays come from three `fall_delay` cells, which follow a rise of V_GN at once and its fall after their hold time, and restart when V_GN rises inside the hold. They stand for the current-starved stages and Schmitt triggers of the transistor-level block, whose ramp is reset while V_GN is high and runs after it falls.

## Ports

| port | direction | description |
|---|---|---|
| cmp | input | comparator output |
| gate | input | V_GN, the power NMOS gate, at the logic threshold |
| gate_in | output | V_GN_in, the driver input: cmp while S_block is low |
| s_block | output | S_block, holds the comparator output low after V_GN falls |
| s_hold | output | S_hold, transfers both first sampling capacitors to the second ones |
| s_off_sample | output | S_off_sample, equal to V_GN |
| s_on_sample | output | S_on_sample, tracks vac while the diode waits for turn-on |
| s_off, s_on | output | complements of s_off_sample and s_on_sample, for the PMOS offset switches |

## Parameters

| parameter | default | rule |
|---|---|---|
| T_BLOCK | 30 ns | above 2 T_GAP; the testbench holds the S_block width within 15 ns to 50 ns |
| T_GAP | 3 ns | above 0 |

A parameter that breaks its rule stops the simulation with `$fatal` at time 0.

## Timing

Times are counted from the fall of V_GN (t_f).

| signal | rises | falls |
|---|---|---|
| S_off_sample | with V_GN | with V_GN |
| S_block | t_f | t_f + T_BLOCK |
| S_hold | t_f + T_GAP | t_f + T_BLOCK - T_GAP |
| S_on_sample | t_f + T_BLOCK | with the rise of V_GN |
| V_GN_in | with cmp, when S_block is low | with cmp, or at t_f when cmp is still high |

The falling-edge detector and the one-shot are one cell. S_block is the block ramp with V_GN low, so a V_GN pulse shorter than T_BLOCK still gives a full S_block, which a delay line ANDed with its input would not. S_hold ends T_GAP before S_block rather than with it, because V_GN_in may rise at the instant S_block ends. S_on_sample starts when S_block ends, T_GAP after S_hold.

A separate rising-edge detector is not used. Every ramp is reset by the rise of V_GN, so S_on_sample, the inverse of the block ramp, ends at the rising edge with no added gate. The hold ramp is started by the end of the gap ramp rather than by V_GN. Both ramps then rise in order when V_GN rises, and S_hold can't open for an instant. All outputs are computed in one process for the same reason.

## Testbench

`adiode_logic_tb.v` drives cmp in 13.56 MHz cycles (73.75 ns) and models the gate driver as a 2 ns transport delay from V_GN_in to V_GN. The checks below run on every edge, one time step (1 ps) after it, and stop the run with `$fatal` and a non-zero exit.

| check | tolerance |
|---|---|
| S_hold is low while V_GN or S_on_sample is high | |
| S_hold starts at least T_GAP after V_GN falls, and exactly once after each fall | 1 ps |
| V_GN and S_on_sample start at least T_GAP after S_hold ends | 1 ps |
| S_on_sample ends at the rise of V_GN | 1 ps |
| S_block starts at the fall of V_GN and lasts T_BLOCK, within 15 ns to 50 ns | 1 ps |
| V_GN does not rise within T_BLOCK of its fall | 1 ps |
| S_off_sample equals V_GN, S_off and S_on are the complements | |

| case | V_GN pulses |
|---|---|
| three cycles with 10, 13.5 and 17 ns of conduction | 3 |
| early turn-off, the comparator trips back 1 ns after V_GN falls | 1 |
| second comparator pulse ending 0.5 ns before S_block ends | 1 |
| second comparator pulse starting 0.5 ns after S_block ends | 2 |
| second comparator pulse across the end of S_block | 2 |
| V_GN pulses of T_GAP - 0.5 ns, T_GAP + 0.5 ns, T_BLOCK - 0.5 ns and T_BLOCK + 0.5 ns | 1 each |

The time of the second V_GN rise is checked in the last two second-pulse cases. The parameters T_BLOCK and T_GAP of the testbench are the specification, and DUT_BLOCK and DUT_GAP (equal by default) are passed to the design, so that a design just off the specification can be run.

    mkdir -p build/rtl
    iverilog -g2012 -o build/rtl/adiode_logic_tb.vvp rtl/fall_delay.v rtl/adiode_logic.v rtl/adiode_logic_tb.v
    vvp -n build/rtl/adiode_logic_tb.vvp

`tests/test_rtl.py` runs the testbench from a temporary folder and expects it to pass. It also expects a failure for the one-shot removed by `tests/faults/rtl_no_oneshot.patch`, for S_block widths of 14.5 ns and 50.5 ns (and a pass at 15.5 ns and 49.5 ns), for a design S_block 0.5 ns long or short, for a design gap of 2.5 ns (and a pass at 3.5 ns), for parameters that break their rules, and for a missing iverilog, a missing source and a garbled source. A Verilator lint of the same logic, as the loop study builds it, is part of the test.
