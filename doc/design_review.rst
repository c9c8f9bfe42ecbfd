Design review
=============

Each finding of the design review of the plan is listed with its failing case, the fix taken into the plan, and the test or run that now covers it. A finding whose test does not exist yet says so, and its rows stay in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 0.84/0.5 um sampling switch with 0.5 pF trails vac by 1.0 ns to 3.7 ns, and the off loop nulls that lagging copy, so MN turns off late by the same amount.
     - high
     - Every sampling path has R_on x C1 of 0.2 ns or less at ss_hot and 1.8 V. The off-loop switch is driven by V_GN, and each OTA compares against a reference path that samples gnd.
     - The row ``sample_time`` holds the effective sample time of the off path to 0.2 ns on the extracted cell ``sample_hold`` at every corner, 1.8 V and 3.3 V (``sampler`` bench in ``signoff run signoff/rectifier.toml``). It reads 0.095 ns to 0.168 ns (``signoff sim signoff/rectifier.toml sampler --at vdd=1.8,3.3``, ``doc/timing.md``). The switch is 20 um, because a gate that ramps through the threshold lags by more than R_on x C1 (0.079 ns at ss_hot and 1.8 V). ``tests/test_sampler.py`` holds the bench within 0.03 ns of a hand calculation at tt and 3.3 V. The cell is not placed in the block yet, so the rows off_delay and reverse_current still wait for the loops.
   * - R2
     - A 30-cycle run from rest at tt, 3.0 V, 500 ohm read PCE 75.6 % against 96.8 % in steady state, because the link needs tens of cycles to settle.
     - high
     - ``make oppoint`` stores the full state at a zero crossing of v(vac1, vac2) for every key. Benches restore voltages with ``.ic`` and inductor currents with current sources that step to zero after 10 ps (a 1 ps step stopped ngspice on a too-small time step at three ss_hot keys). A missing key fails the run, and a VDC drift over 10 mV or a mean VDC more than 10 mV from the row's VDC fails the rows ``vdc_target`` and ``vdc_settled``.
     - ``study/restore/run.py`` compares the power bench from a stored state with a 200-cycle run from rest at tt, 3.0 V, 500 ohm and 2 kohm. On the schematic (``python3 study/restore/run.py --schematic -j 2``) PCE agreed within 0.004 point at 500 ohm (89.361 % against 89.365 %) and 0.006 point at 2 kohm (80.300 % against 80.307 %). On the extracted block (``python3 study/restore/run.py -j 2``) it agreed within 0.011 point at 500 ohm (82.062 % against 82.072 %) and 0.028 point at 2 kohm (65.984 % against 66.011 %), with the run from rest drifting 0.12 mV over its last ten cycles. In the sign-off the rows ``vdc_target`` and ``vdc_settled`` of every power run hold VDC within 1.2 mV of the row's value and its drift under 0.2 mV (``signoff run signoff/rectifier.toml``).
   * - R3
     - A 200 kHz OTA leaves 1.8 ns to 2.3 ns of a 3 ns kick at cycle 21, and one OTA cannot serve both loops.
     - high
     - Separate OTAs, the off loop near 1 MHz to 1.5 MHz and the on loop near 200 kHz, with the kick stored per key.
     - Not covered yet. The loops and the ``timing`` bench are not built.
   * - R4
     - A quarter-width MN moves PCE by less than half a point when MN is twice its loss optimum.
     - high
     - MN near its loss optimum with MP grown for VCR, and a second fault entry on ``vcr_ss_low``.
     - MN is 1100 um (11 fingers of 100 um) and MP 6000 um. The sweeps with a zero-delay comparator in ``doc/sizing.md`` put the crossing of conduction and gate-drive loss near 950 um at tt, 3.0 V, 500 ohm, with PCE flat within 0.4 point from 600 um to 1500 um. The faults ``power_nmos_quarter`` (on ``pce_500_tt``) and ``power_nmos_quarter_vcr`` (on ``vcr_ss_low``) are planted. The first is a miss: the quarter-width block reads 80.2 % against 82.1 % at tt. The second can catch nothing yet, because ``vcr_ss_low`` fails on the uncompensated block. Both stay in ``signoff/pending``.
   * - R5
     - A peaking bias source rises 1.5 times at ss_hot and alone breaks the quiescent-current limit.
     - high
     - A threshold-referenced V_GS / R bias, Schmitt triggers after slow ramps, and the budget taken at ss_hot and 3.3 V.
     - The bias is the threshold-referenced V_GS / R source of ``cells/rectifier.spice``. The row ``iq`` is met at every corner at 3.3 V and 500 ohm, worst 99.6 uA at ff_cold and 89.7 uA at ss_hot (``signoff run signoff/rectifier.toml``). Note that ngspice drops the temperature coefficients of the res_xhigh_po model (``doc/sizing.md``), so the flatness over temperature rests on a simulator that holds the resistor constant.
   * - R6
     - The locked rows and faults implied about 80 minutes of CI on two cores.
     - high
     - One-condition copies of rows for faults, figures shared between benches, and a 30-cycle run held to 45 s.
     - Each planted fault runs one simulation at one condition. A 30-cycle power run of the extracted 50 um block (359 devices, capacitance only) takes 126 s of ngspice on one core at tt, 3.0 V, 500 ohm (the power bench's deck rerun on its own with one thread, while five other runs shared the machine), over the 55 s that the review of the power path set, so the budget is not met yet. A whole ``signoff run signoff/rectifier.toml`` on seven cores took 611 s, of which the spec check took 482 s.
   * - R7
     - The phase-margin formula mixed units and could not see a loop of the wrong sign.
     - medium
     - The loop gain per cycle, with its sign, is fitted from the kick response in the block, and a negative gain reports a negative margin.
     - Not covered yet. The loops and the ``timing`` bench are not built.
   * - R8
     - The one-shot window of 15 ns to 36.9 ns was narrower than a bias-derived one-shot can hold.
     - medium
     - 15 ns to 50 ns at every corner, target 30 ns.
     - The project's row ``block_width`` holds S_block to 15 ns to 50 ns on the extracted cell ``logic`` at every corner and at 1.8 V, 2.5 V, 3.0 V and 3.3 V (``logic`` bench in ``signoff run signoff/rectifier.toml``). It reads 24.7 ns (ff_cold, 3.0 V) to 42.4 ns (ss_hot, 1.8 V), and 30.8 ns at tt and 3.0 V (``signoff sim signoff/rectifier.toml logic --at vdd=1.8,2.5,3.0,3.3``, ``doc/timing.md``). The cell is not placed in the block yet, so the rows ``single_pulse*`` stay pending.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - case
     - failing case
     - status
     - how it is held
   * - 1
     - When MN turns off early, C2 takes the leftover drain current, so a figure that waits for the current's zero reads a few tenths of a nanosecond instead of the real early turn-off.
     - fixed in the power bench
     - The power bench finds the current zero by extending a line fitted to the drain current over the 1 ns before the gate leaves 90 % of vdc, and keeps the sign (``off_delay_signed_ns``, positive for a late turn-off). ``tests/test_post.py`` checks the figure on synthetic waveforms with the gate forced 1.5 ns early and 1.5 ns late, and a swapped sign or edge fails there. The ``timing`` bench, where the kick makes the early case, is not built yet and will use the same extraction.
   * - 2
     - No row holds the on-delay, so a dead on loop passes every row.
     - not built yet
     - The power bench prints ``on_delay_ns``, the magnitude of the time from vac falling through 0 V to the gate rising through vdc/2. The project's row ``on_delay`` holds it at the off-delay conditions as a stretch row, because the uncompensated block misses it by design; it becomes binding when the on-delay loop is built. The rule that pm_on and pm_off fail when g is near zero goes into the ``timing`` bench, which does not exist yet. A binding row that fails now can't be listed as open, because the list of open items takes only the locked rows.
   * - 3
     - The recovery rows are measured over cycles 21 to 30, after the loops have recovered.
     - not built yet
     - The ``timing`` bench does not exist yet. Its definition is that pulses per cycle and reverse current are taken over every cycle from the kick to cycle 30, a cycle with no pulse fails, and only the residual off-delay keeps cycles 21 to 30. The rows ``single_pulse*`` and ``reverse_current_recovery`` stay pending until it is built.
   * - 4
     - A stored primary amplitude that no longer gives the row's VDC still passes the 10 mV drift check.
     - fixed in the power bench
     - The power bench prints ``vdc_error_mv`` (mean VDC over cycles 21 to 30 less the row's VDC) and ``vdc_drift_mv`` (the change from cycle 21 to cycle 30). The project's rows ``vdc_target``, ``vdc_target_2k``, ``vdc_settled`` and ``vdc_settled_2k`` hold both to 10 mV at every condition of the power rows, so a stale table stops the sign-off. They are rows and not an exit code, so that a planted fault which moves VDC is still judged by the row it aims at. ``tests/test_post.py`` has cases just inside and just past 10 mV in both directions.

Findings of the review of the power path
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - id
     - failing case
     - status
     - how it is held
   * - P1
     - The capacitance-only netlist took 48 s for a 30-cycle run, and the run with signoff's full wire resistance 18 min 47 s, against the 55 s that lets about 83 runs and the extraction end within 60 minutes on two cores. Against signoff's full ``rc`` netlist of the layout with the cell adiode, from the same stored states, the six-net netlist signed off at commit 0b28ae6 was optimistic by 0.86 to 6.02 points of PCE and read the off-delay 0.40 ns to 4.82 ns early at the five points of the plan, because the full netlist also carries resistance on the bias's and each active diode's inner nets and keeps every finger apart.
     - open: run time met, fidelity not
     - The block is signed off on its own extraction (``make extracted``), reduced by ``post/reduce.py``, with resistance on 33 nets: the six power, gate and sense nets and the 27 inner nets that the full extraction carries resistance on, which ``layout/rectifier.tcl`` labels in the top cell. Each resistive net is reduced to its kept nodes by a Schur complement, each power array and each driver device is merged into one device, couplings under 0.1 % (power nets) or 1 % (inner nets) of the strongest path at both ends are dropped, and the inner nets' capacitance is laid over two kept nodes each in the shape of Magic's spread copy (``tests/test_reduce.py``). The netlist has 63 devices, 1,053 resistors and 554 capacitors, and a 30-cycle power run at ss_hot, 1.8 V took 34.3 s on one core; the forms tried and their run times are in ``doc/layout.md``. ``make rc_compare`` runs the comparison with the full ``rc`` extraction outside CI, from a configuration that ``post/rc_config.py`` writes from ``signoff/rectifier.toml``, and ``post/rc_compare.py`` fails past 0.5 point of PCE, 0.005 of VCR and 0.2 ns of either delay (``tests/test_rc_compare.py``, ``tests/test_rc_config.py``). From the states of commit 0b28ae6, the netlist signed off less the full one reads, PCE / VCR / off-delay / on-delay: tt, 3.0 V +1.54 / +0.0045 / -0.47 ns / -0.01 ns; tt, 1.8 V +3.38 / +0.0174 / no delay (the fitted current zero lies far off) / -0.42 ns; ss_hot, 1.8 V +1.24 / +0.0072 / -2.62 ns / -0.15 ns; ss_hot, 3.0 V +4.30 / +0.0188 / -2.94 ns / -0.13 ns; ff_cold, 3.3 V +0.41 / +0.0021 / -0.24 ns / +0.00 ns (runs and the figures before in ``doc/layout.md``). Three forms were tried, and a fourth with no finger merged changed nothing. On three-cycle runs at ss_hot, 3.0 V (``doc/layout.md``) signoff's own full netlist, reduced by ``post/reduce.py``, reads within 0.16 ns of it, so what is left lies in the extraction: signoff's network (24,568 resistors, every label a port) puts 4 ohm to 9 ohm more between the labels and the small devices, such as the driver's last stage, than Magic's network in ``layout/resistance.tcl`` (304,059 resistors), while the power paths agree within 0.002 ohm. The locked pending list has no row for these misses, so they stand here and in ``doc/layout.md``.
   * - P2
     - With a finite tolerance Magic writes no resistance for a net whose wiring is below its strongest device, so a good power path, and one that has regressed to 1.5 ohm, both read 0 ohm.
     - fixed in the extraction
     - ``layout/resistance.tcl`` sets ``extresist include`` for vac1, vac2, vdc, gnd, gn1 and gn2, then ``threshold 0``, ``simplify off`` and ``extresist all``. ``post/reduce.py`` fails when a net asked for carries no resistor, and the ``wiring`` bench fails when any of the six carries none in the netlist that is signed off (``tests/test_wiring.py``, ``tests/test_reduce.py``). The rows ``wiring_*`` hold each power path to 0.1 ohm and the shared gnd to 0.02 ohm. The planted fault ``vac1_strap_narrow`` raises vac1 to MN1 to 0.806 ohm in the reduced netlist, and ``wiring_vac1_mn`` fails on it. That row fails on the unfaulted layout too (0.216 ohm), so the fault stays pending. The equal-split resistance of each path is the same in the reduced netlist as in Magic's full network to 1e-5 ohm.
   * - P3
     - A 100 um by 0.5 um finger contacted at both ends lags 0.20 ns at its centre, twice the 0.1 ns rule, and Magic extracts each finger's gate as one terminal, so no netlist shows it.
     - fixed in the layout
     - The power fingers are 50 um, contacted at both ends, and ``kawlay::power`` refuses a finger over 50 um. ``post/gate_delay.py`` computes RC/8 from the poly squares and the kit's sheet resistance with the gate capacitance of an AC run of one finger (``study/gate/finger_cap.spice``): 0.051 ns at tt, 0.059 ns with the high-resistance poly. ``tests/test_gate_delay.py`` holds the hand figures of a 100 um finger (9.64 kohm, 170 fF, 0.205 ns) and of a 50 um finger, and a finger just past and just inside 0.1 ns. A second simulation of the finger as a distributed line (``study/gate/finger_rc.spice``) gives 35.4 ps at the centre, against 36.2 ps for an ideal distributed line. The figures are in ``doc/layout.md``.
   * - P4
     - One contact column on each MN stripe puts about 0.11 ohm of diffusion contacts in each of drain and source, most of the wiring budget.
     - fixed in the layout
     - Every MN stripe has two contact columns (``contacts 2``), 3234 cuts on the drain of each MN and 3528 on its source, 0.087 ohm and 0.079 ohm at 280 ohm per cut. ``kawlay/tests/power.test`` checks that every nfet stripe of the array has a contact 0.51 um wide, which holds two columns. ``make wiring`` reports the resistance from each pin to the device terminals with the contacts inside it, and ``doc/layout.md`` gives the contacts apart.

Findings of the read of the post steps
--------------------------------------

The post steps, benches and tests were read in full and probed with synthetic waveforms and a stand-in simulator. None of these findings made a locked row pass wrongly.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - id
     - failing case
     - status
     - how it is held
   * - M1
     - A side whose gate never falls in cycles 21 to 30 added no off-delays, so ``off_delay_ns`` came from the other side alone. With gn2 held at 0 V and gn1 1.5 ns late it read 1.53 ns.
     - fixed in ``post/power.py``
     - Each side must give one off-delay and one on-delay in every measured cycle, and a side that gives another count makes the figure nan, which fails its row. ``tests/test_post.py`` holds either gate at 0 V or at VDC from cycle 20 with the other 1.5 ns late, and puts a second turn-off on gn2.
   * - M2
     - The pulse windows led the cycles by a quarter period and covered 19.75 to 29.75 periods. An extra pulse at 29.85 periods was missed and one at 19.85 was counted.
     - fixed in ``post/waveforms.py``
     - The windows are the measured cycles, 20 to 30 periods from the rising zero crossing of v(vac1, vac2). No gate turns on near a crossing: at tt, 3.0 V and 500 ohm gn2 conducts from 0.18 to 0.36 of the period and gn1 from 0.69 to 0.86 (``benches/README.md``). ``tests/test_post.py`` adds a pulse at 19.99 periods (not counted) and at 20.005 periods (counted) on each gate, at 29.97 periods on gn1, and in mid-cycle on gn2.
   * - M3
     - The power bench compared the netlist of a state only when the table had a ``netlist`` column, and ``post/oppoint.py`` wrote no such column.
     - fixed in the benches
     - ``post/oppoint.py`` writes the netlist of every state from the netlist's title lines, ``benches/collect_oppoint.py`` refuses a state of the other netlist, and the power bench refuses a table without the column or with a value other than schematic or extracted. ``tests/test_tables.py`` and ``tests/test_oppoint.py`` hold each case.
   * - M4
     - ``benches/README.md`` gave a trim rule of 1 mV and 0.5 mV with six passes, but the bench allowed ten passes and then kept a state up to 5 mV off and 5 mV drifting, and the table kept neither figure.
     - fixed in the oppoint bench
     - ``post/oppoint.py`` judges a state settled, ``benches/oppoint.tcl`` allows six trim passes and keeps no looser state, and ``oppoint.csv`` holds ``vdc_mean_v`` and ``drift_mv`` for every key. ``tests/test_tables.py`` checks every row against the rule, and ``tests/test_oppoint.py`` has each limit just inside and just past in both signs. The table was remade with ``make oppoint``: every key settled on its first run from the stored state (12 minutes on six cores).
   * - M5
     - Each of eight changes to the post steps passed every test: ``worst()`` ignoring nan, an on-delay edge taken at any distance from the vac crossing, ``load()`` taking NaN, the pulses of one side dropped, the pulse windows moved or left, the reverse-current threshold moved to VDC or its cycle window removed, the mean-VDC window shifted by one cycle, and ``pce_diff_pct`` without its magnitude.
     - fixed in the tests
     - ``tests/test_post.py`` has a case for each rule. The same changes, with the side count dropped, the netlist column made optional and the trim rule loosened, were applied to a copy of ``post``, ``benches`` and ``tests`` one at a time, and ``pytest tests/test_post.py tests/test_oppoint.py tests/test_tables.py`` failed on each of the 14.
   * - M6
     - The review said the VDC cases sit just inside and just past 10 mV in both directions, but neither had a case at -9.8 mV. The sizing report gave a finger count of another finger width.
     - fixed in the tests and documents
     - ``tests/test_post.py`` has -9.8 mV for mean VDC and drift. ``doc/sizing.md`` gives 284 power fingers, 142 on each side, as in the extraction of ``make extracted`` of the 50 um layout.

Finding of the start-up bench
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - id
     - failing case
     - status
     - covered by
   * - S1
     - From rest, comparators without bias current latched both gates high, and VDC stayed near 1.1 V.
     - fixed
     - The bias's hold ties S_block high until the bias runs. The rows ``startup_*`` start the block from rest (``make startup``).

Findings of the review of the control cells and the on edge
-----------------------------------------------------------

The active diode was reworked on the measurement that opens the plan's section "Active diode": ideal offset currents in the extracted block null the off edge but leave VCR at 0.862 at ss_hot and 1.8 V, because the on-offset runs out of headroom. C2, C4 and C5 are the findings of the same review that bear on the active diode (``../shared/design-review.md``, "Review of the control cells and the on edge"); C1 and C3 belong to the loops and the sampling paths.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - id
     - failing case
     - status
     - covered by
   * - D1
     - The on-offset current went into the reference diode's own node, which takes current as a diode does and sits a gate-source voltage above gnd, so at 1.8 V the on-delay stayed at 3.4 ns to 4 ns at 300 uA or 600 uA and VCR stopped at 0.862 at ss_hot.
     - in part
     - The on-offset now flows into ref, under the reference diode, through Rref (linear, 9.9 kohm from the kit's sheet resistance, and MC3 keeps more than 1 V across itself at 1.8 V while ref stays under 0.8 V), with MC4 charging the common gate in the same window and the window itself shut by MB1 outside it (``doc/loops.md``). ``tests/test_adiode.py`` holds the offset per microampere of both edges within 20 % of a small-signal figure at tt and 3.0 V. The driver is skewed toward the rising gate edge (1.75 ns against 2.82 ns at ss_hot and 1.8 V, ``study/adiode/edges.py driver``). With the window switches 4 um wide (1 um switches set each branch's current at 1.8 V to a quarter of its current device's, ``study/adiode/branches.py``), the ceiling study (``study/ceiling/ceiling.md``, ``doc/loops.md``) reaches the targets of delay, VCR and PCE at tt and ss_hot at 3.0 V and 3.3 V (VCR 0.940 to 0.954, off-delay +0.38 ns to +0.43 ns, on-delay -0.21 ns at ss_hot; at tt the settling run found no on edge and 30 mV lower read +0.13 ns and +0.15 ns), but not at 1.8 V, where both loops run their offset devices to V_ea = 0 V: at tt the residual delays are +2.13 ns and +2.61 ns and VCR 0.884 (+4.06 ns, +3.47 ns and 0.852 with the 1 um switches), and ss_hot gave no settled run (VCR 0.865 at its settling point). Reverse current (5.1 mA to 6.7 mA at 3.0 V and 3.3 V) misses its target. The block with this active diode is not signed off yet, because five of its stored states could not be made (``doc/loops.md``).
   * - C2
     - The budget let the comparator's bias fall to 8 uA, which lengthens the on-delay the loop cannot absorb at 1.8 V.
     - held
     - The comparator's bias is unchanged (9 uA per branch at tt and 3.3 V). No lower bias was tried in the ceiling study, so the bias may not fall until it is.
   * - C4
     - The floorplan put the offset devices 150 um to 250 um from the comparator, 15 fF to 25 fF of wire on injection nodes of about 10 uA.
     - in part
     - The offset devices and their switches are drawn in the active diode's own cell, beside the comparator (``layout/rectifier.tcl``, cell ``adiode``), and the V_ea nets reach them on their own tracks. The channel style still puts 31 fF on inject_off, 50 fF on inject_on, 43 fF on ref and 54 fF on the comparator output (``python3 study/adiode/node_caps.py build/study/rc/rectifier_ea.spice``), against a few femtofarads; the extracted cell's comparator takes 3.73 ns on the on edge at tt and 3.0 V against 1.74 ns for the schematic (``python3 study/adiode/hand.py``). The V_ea nets are not shielded yet.
   * - C5
     - Forcing V_ea to the best figures is not where the loops settle: the on loop nulls vac at the end of S_on_sample, 0.34 ns to 0.81 ns after the gate's rise.
     - covered by the study
     - The ceiling study reports every point at the loops' own settling points, found by ideal sampled loops (vac at 0 V as the gate falls, and 0.2 ns after the gate rises), as well as at the V_ea of highest PCE (``study/ceiling/README.md``, ``study/ceiling/ceiling.md``). At 3.0 V and 3.3 V the settling point and the best V_ea differ by at most 0.03 point of PCE and 0.07 ns of on-delay; at 1.8 V both loops end at the range of their offset devices. The row sample_end of the logic cell, which holds the on sample's end to the gate's rise, is the timing logic's.
