# Kawlay

Kawlay is a library of Magic Tcl layout generators for the SKY130 thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and res_xhigh_po), and a 13.56 MHz full-wave active rectifier built from it for an implant power-management unit. The rectifier follows the adaptive on/off delay-compensation scheme of Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power Transfer Systems (Sections II and III).

## Set-up and use

Two commands do everything on a fresh machine, from the repository's root. Both install the packages they need first (`.ci/setup`, apt and pip, as root).

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source and signs off the rectifier |
| `make test` | unit tests (tcltest, pytest), every layout and netlist built from source, and `signoff run` on every configuration |

CI runs `bash .ci/run`, which is `make test` followed by the list of open items.

`make oppoint` renews the stored starting states of the benches (see `benches/README.md`). It has to be rerun after any change that moves the block's operating point, and took about 150 minutes on seven cores for the present netlist, restarting from the states of the netlist before it, with one key (tt, 1.8 V, 2 kohm) run a second time from its first trim pass after a regulated pass stalled ngspice. `make startup` starts the block from rest on the link at every corner, VDC and load of the start-up rows, and once from a drop-out of the primary (`benches/README.md`); `signoff run` judges the same runs. `make ceiling` runs the ceiling study of the active diode (`study/ceiling/README.md`), outside CI. `make rc_compare` runs the power bench at five points on the netlist that is signed off and on signoff's full rc extraction of the same layout, from the same stored states, and fails where they differ by more than the plan's tolerances (`doc/layout.md`); it is outside CI, because each full run took about an hour of one core (57 min to 63 min).

The sizing of the block and its simulated figures are in `doc/sizing.md`, its layout with the wiring resistance, gate delay and current density in `doc/layout.md`, the timing logic and the sampling paths in `doc/timing.md`, the active diode, its offset devices and the ceiling study in `doc/loops.md`, and the findings of the design review with the runs that cover them in `doc/design_review.rst`. The rectifier is signed off on its own extraction with wire resistance on the power, gate and sense nets and on the inner nets of the bias and of each active diode, `build/rc/rectifier.spice`, which `make extracted` builds from the GDS (Magic, then `post/reduce.py`). `make wiring` extracts the power nets at the high-resistance corner and prints the resistance from each pin to the devices on it.

## Tools

The machine needs Magic 8.3 with the sky130A technology (`$PDK_ROOT`), ngspice, netgen, KLayout, Icarus Verilog, Verilator, tclsh, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. `signoff run signoff/NAME.toml` judges a configuration; only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI prints at the end of every run.

## Layout of the repository

| folder | contents |
|---|---|
| `kawlay/` | the Tcl package of layout generators and its netlister, with tcltest cases |
| `cells/` | SPICE schematics of the signed-off cells |
| `rtl/` | Verilog timing logic and its Icarus testbench |
| `layout/` | Magic Tcl scripts that draw each signed-off cell from Kawlay cells |
| `benches/` | command benches run by `signoff`, and the stored starting states |
| `post/` | Python post steps that read the benches' raw files |
| `study/` | design studies (sizing, restore cross-check, the one-shot loop study, the active diode's edge probes and ceiling study) |
| `signoff/` | sign-off configurations, the locked specification and the open items |
| `tests/` | pytest cases, their inputs, and the planted faults |
| `doc/` | sizing, layout and timing reports and the design review table |
