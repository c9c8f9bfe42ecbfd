# Ceiling study of the active diode

What the offset devices can reach before the OTAs exist: the extracted block with each side's V_ea forced by bench sources, at tt, ss_hot and ff_cold, at 1.8 V, 3.0 V and 3.3 V on 500 ohm, and at tt and 1.8 V on 2 kohm. It is outside CI.

    make ceiling JOBS=4

`make ceiling` draws `rectifier_ea`, a variant of the block whose offset controls (V_ea_off, V_ea_on, S_off, S_on and S_block of each side) are pins where the block ties them off (`cells/rectifier_ea.spice`, `layout/rectifier.tcl` with `VARIANT=ea`). It extracts and reduces it as `make extracted` does the block, with wire resistance on the same nets, into `build/study/rc/rectifier_ea.spice`. The table in `ceiling.md` was made at commit c29e800, when that extraction carried resistance on the six power, gate and sense nets only; the block's extraction now carries it on the bias's and each active diode's inner nets as well (`doc/layout.md`), and the table has not been rerun on that form. Then `run.py` runs `signoff sim study/ceiling/ceiling.toml ceiling` once per point, each into its own folder under `build/ceiling`, and writes `ceiling.md` from their tables. `ceiling.toml` is read only by `signoff sim`, for its corner headers and the variant's netlist; it is not a sign-off configuration. The block is drawn from the same top cell and the same cell `adiode`, with a track for each control, so the two differ only by the block's ties (a metal3 strap and two vias at the vctl or gnd bus for each control) and the variant's pin labels.

## One point

`ceiling.tcl` restores the block's stored state of the point (`benches/oppoint.csv`, made without offsets) and drives the variant's controls:

- S_off, S_block and S_on_sample come from the schematic `logic` of `cells/rectifier.spice`, one per side, on its own supply from vdc (vlg), so that its current is not in iq. Its bias line is held at the stored state's bias voltage under that supply by a bench source; with a bias cell of its own the operating point of a restored state at tt and 3.0 V did not converge. Each reads a copy of its gate (a B source), which loads the gate with nothing. S_on comes from `on_window.spice`, the enable inverter with its NMOS source on vac (Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power Transfer Systems, Section III-A) and two inverters, on S_on_sample. The logic cell does not make S_on this way yet.
- Each deck first runs with the link's `.option noopiter` dropped, because from these restored states gmin and source stepping failed at tt; a run whose operating point still falls back to a transient one is run once more with the option kept (ff_cold at 1.8 V and 3.0 V), and fails when that falls back too. The fallback is only seen in the log once the whole transient has run, so such a point takes twice as long.
- The primary amplitude is regulated toward the row's VDC (gain 5e4 per second per volt, that of `benches/oppoint.tcl`'s start-up) until a freeze, then held.

Then it makes these runs, each a deck of `benches/link.tcl` with the block's line replaced by the variant's:

1. The loops' settling point, 220 cycles. Ideal sampled loops, bench elements only, set V_ea until cycle 190 and then hold it. The off loop holds vac at the gate's fall through vdc/2; the on loop holds vac 0.2 ns after the gate's rise through vdc/2 (a lossless line delays a copy of the gate), which is where S_on_sample ends with the logic's lag taken as 0.2 ns. Each held value is copied onto a second hold node while the first tracks, as C1 and C2 do, clipped to 0.1 V and integrated into vdc less V_ea of its offset devices at 5e6 (off) or 3e6 (on) per second, between 0 V and vdc: positive vac at the gate's fall (late turn-off) raises the off current, negative vac after the rise (late turn-on) raises the on current. So the loops settle where the sampled vac is 0 V, as the real loops will. Figures are taken over cycles 211 to 220 and the state is stored at the last zero crossing of v(vac1, vac2).
2. From that state, runs of 60 cycles at fixed V_ea with the amplitude regulated until cycle 40: first the settling point itself (its figures in `ceiling.md`, on a VDC regulated again), then the on voltages of both sides 30 mV above and below it. The off voltages are not stepped, because the off loop's settling point is the turn-off at zero current. Figures over cycles 51 to 60. Each V_ea reaches its pin from its bench source through 1 kohm, as through an amplifier's output, and is held at 0 V or above by a smooth clamp.

`post.py` reads each run with the power bench's post step (`post/power.py`) and adds VCR (mean VDC over the peak of |v(vac1, vac2)|), iq, each side's vdc less V_ea, and offset_ua, iq less the block's iq at the same point without offsets (the stored state), for both sides together. A run counts as settled when its mean VDC is within 10 mV of the row's value, VDC drifts by at most 10 mV over the measured cycles, each gate pulses once a cycle and both delays have a value. The best V_ea is the settled run of highest PCE among those made; with a step either way on the on voltages only, it is a local search, not a global optimum. `tests/test_ceiling.py` covers the post step.

## Targets

At every point, at the loops' own settling points: VCR at least 0.89 at 500 ohm, PCE at least 84 % at 3.0 V, residual off-delay and on-delay within 0.5 ns, reverse current at most 5 mA and the average offset current at most 10 uA per side. `ceiling.md` holds the figures of the last `make ceiling`, and `doc/loops.md` compares them with the targets.
