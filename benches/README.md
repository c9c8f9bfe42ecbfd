# Benches

The rectifier is simulated on the inductive link of the reference paper (Table I). Every bench is a command bench run by `signoff`: a Tcl driver writes an ngspice deck around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs it in `$SIGNOFF_DIR`, and prints its figures as `name = number`. `link.tcl` holds what the drivers share.

## Link

| element | value |
|---|---|
| primary | sine at 13.56 MHz, 1 ohm, 137.8 pF in series, 1 uH |
| secondary | 0.3 uH with 1 ohm in series, k = 0.05 |
| C2 | across vac1 and vac2, 459.2 pF less the block's input capacitance |
| output | 2 nF and R_L from vdc to gnd |
| vctl | tied to vdc through the 0 V source `vq` |
| pin sense | 0 V sources `vs1` and `vs2` in series with vac1 and vac2, positive into the block |

The input capacitance is the imaginary part of the fundamental of i(vac1) over that of v(vac1, vac2), divided by omega, over ten cycles in steady state at tt, 3.0 V and 500 ohm. It is stored in `input_cap.csv`.

## Stored states

A 30-cycle run from rest reads PCE about 20 points low, so every short bench starts from a stored steady state. `oppoint.csv` holds one for each corner at 500 ohm and VDC of 1.8, 2.5, 3.0 and 3.3 V, and at 2 kohm and 1.8, 3.0 and 3.3 V, taken at a rising zero crossing of v(vac1, vac2). These are the conditions of the specification's power rows, and 3.0 V at 2 kohm for the restore cross-check.

| column | content |
|---|---|
| amp_v, phase_deg | primary amplitude and source phase at the crossing |
| vdc_v, vac1_v, vac2_v | node voltages |
| vc1_v, vc2_v | voltages across C1 and C2 |
| il1_a, il2_a | currents of L1 and L2 |
| c2_pf, cin_pf | C2 of the run and the input capacitance it was made from |
| cin_measured_pf | input capacitance measured in that run |
| vbp_v | bias line (labelled vbp in the layout) at the crossing |
| bias_x_v, bias_y_v, bias_z_v | the bias's inner nets x, y and z (labelled bias_x, bias_y and bias_z in the layout) at the crossing |
| iq_ua | mean current into vctl over the ten cycles before the crossing |
| vdc_mean_v, drift_mv | mean VDC over the ten cycles before the crossing, and its change from the ten cycles before those |
| netlist | schematic or extracted |

The `oppoint` bench makes one state. Where `oppoint.csv` already holds a state of the key, it restarts from that state at its stored amplitude with the present C2. Otherwise it starts the link from rest with the output precharged, regulates the primary amplitude with a behavioural integrator on the VDC error for 160 cycles, and runs 60 more at the frozen amplitude. Trim passes of 240 cycles then restart from the last state with a corrected amplitude (secant on the settled mean VDC) until the state is settled. A restart rings: at tt, 3.0 V and 500 ohm, at a fixed amplitude within 0.1 mV of its value, VDC swung by about 2 mV with a period of about 80 cycles, and its ten-cycle means came within 0.5 mV of each other only after about 200 cycles, so passes of 80 cycles, as there were, did not settle that key on the block with offset devices in six passes. A state more than 20 mV off or drifting by more than 2 mV is given a regulated pass instead: 360 cycles from the last state with an integrator of 2e4 V/s per volt on the amplitude and a damping term until cycle 280, and the amplitude fixed after it, because a secant on the mean of a ringing pass overshoots and each new amplitude excites the envelope mode below again. A regulated pass counts as a trim pass.

The block with its offsets held off and the link have an envelope mode of 110 to 125 cycles, which some keys hardly damp. Fixed-amplitude runs of 1200 cycles from unsettled states (`build/seed`, not kept), fitted from cycle 300 on with a damped cosine of the five-cycle means of VDC: at ss_hot and 3.3 V it decays with a time constant of 66 cycles (500 ohm), at ss_hot and 3.0 V with 880 to 1070 cycles (500 ohm, at 0.6575 V and 0.6590 V of primary) and 685 cycles (2 kohm), and at tt, 1.8 V and 2 kohm it does not decay: the ten-cycle means swing between 1.773 V and 1.829 V over cycles 1075 to 1200 at 0.3368 V of primary. Regulated passes of 300 cycles from the ends of those runs (`build/seed/ctl`, not kept): the start-up's integrator (5e4) alone drove the swing at ss_hot, 3.0 V and 500 ohm from 0.1 V to 1.4 V, and took tt, 1.8 V and 2 kohm on the block before its start-up hold into a state at 1.0 V with both gates held high. A damping term, the rate of change of VDC through low-pass poles times a time constant taken off the amplitude, holds the mode down: with 1e-7 s and the integrator at 2e4, ss_hot, 3.0 V and 500 ohm ended within 0.3 mV of its VDC with 0.01 mV of drift while the term was on; 2e-7 s with 1e4 ended 1.4 mV drifting, and 1e-6 s to 2e-6 s slowed the pair into a swing of 300 cycles or more, which the integrator did not damp. The 27 MHz ripple left in the term acts as an amplitude offset, and the state must hold once the term is gone: through two 1.5 MHz poles it put 20 mV peak to peak on the amplitude, and the amplitude the integrator settled on (0.6527 V) was 0.4 % short of the one it settled on through three 1 MHz poles (0.6553 V), with which VDC held within 1 mV over the 80 cycles after a freeze in the same run; in `make oppoint`, through three 1 MHz poles, VDC still fell 1.5 mV in the 60 cycles after the freeze at ss_hot and 3.0 V on both loads; the bench uses four. A key that has once needed a regulated pass is given regulated passes from then on, because secant trims after one, 1.3 mV and 1.9 mV off, drifted by 0.7 mV to 4.6 mV at ss_hot and 3.0 V. After the freeze VDC moves on by a few mV that the integrator does not see, about the same from pass to pass: on the netlist with resistance on the inner nets, five regulated passes at ss_hot, 3.3 V and 2 kohm toward 3.3 V all ended 1.9 mV to 2.9 mV high. A regulated pass after a regulated pass therefore aims as far the other way as the last one missed, by at most 20 mV (`link::next_target`, tests in `tests/test_link_restore.py`). `link::regulated` takes the damping as its last argument; the start-up and the ceiling study run without it. A state is settled when the mean VDC over its last ten cycles is within 1 mV of the target and within 0.5 mV of the mean of the ten cycles before. A key that is not settled after six trim passes fails, and no looser state is kept. The rule is coded in `post/oppoint.py`, the table keeps both figures of every state, and `tests/test_tables.py` checks each row against the rule. Restarting from a stored state saves the 220-cycle start-up, which is most of the time on the extracted block.

A restored run sets the node voltages by `.ic` without `uic`. The extracted bias had other operating points, which the operating point of a restored run found from some states: with about 1.8 mA in the control circuits (from the 50 um layout, which then ran 30 cycles 35 mV low; at tt and 3.3 V on this block, 1.85 mA with the bias line at 0.13 V), and, once the active diode gained its offset devices, by its first direct iteration with the bias line at 2.62 V, vdc at 3.11 V and -1.35 mA through vq (tt, 3.0 V and 500 ohm, after which VDC fell to 1.1 V). Both had the joint between the two drawn segments of the bias's 50 um resistor near 1e14 V: the kit's voltage coefficient turns a segment's resistance negative at a few hundred volts across it, and that joint touches nothing else. An operating point of the block alone with vac held at 2.77 V and vdc at 3.23 V finds the 1.85 mA solution on the two-segment netlist from a bias line of 3.0 V, and neither solution from any of the bias lines 2.62 V, 3.0 V, 3.1 V, 0 V and -1 V once `post/reduce.py` joins the segments into one device, as LVS does (build/diag/bias, not committed). The decks set `.option noopiter`, which goes straight to gmin stepping, as they did when the states were made. A restored run holds the bias line and the bias's inner nets by `.ic` at their stored values. The bias line alone, given as a `.nodeset`, left the bias to its operating point at the stored VDC, which started 30 mV to 50 mV under its running value (ss_hot, 3.0 V, 500 ohm and tt, 1.8 V, 2 kohm), because the line follows the 300 mV ripple of vctl through the bias's own poles and not its DC value. At ss_hot, 3.0 V and 500 ohm, restarted at cycle 100 of a fixed-amplitude run, the ten-cycle means of VDC ran 12 mV to 17 mV under those of the run itself with the `.nodeset`, and 1.4 mV to 2.7 mV under them with the four nets held (`build/seed/rst`, not kept); at that point the envelope mode below carries such a start on for hundreds of cycles. A row without the inner nets, made before they were stored, is restored with the `.nodeset` alone; a row with only some of them, or with one that is not a number, is refused. `post/oppoint.py` still refuses a state whose iq is outside 0 uA to 1000 uA, which only such a solution reaches. Holding the bias line alone by `.ic`, without its inner nets, was tried and dropped: the stored line sits about 40 mV above the bias's own DC value at that instant, and let go at t = 0 it fell to 0.1 V within a nanosecond and VDC jumped about 100 mV (tt, 1.8 V and 500 ohm: ten-cycle means +106 mV, +86 mV, +34 mV and -9 mV from the row's VDC over 40 cycles, against -4.8 mV, -3.7 mV, -1.2 mV and +0.8 mV with the nodeset). A state without the bias line is refused by the power bench. The oppoint bench restarts from an older row with vctl - 1.36 V, the schematic's bias line at tt. Each inductor current is set by a current source across the inductor that falls to zero 10 ps after t = 0; the source across L2 also carries the current that R_s2 draws in the operating point. A 1 ps fall stopped ngspice on a too-small step at three ss_hot keys. The inductor voltages jump at t = 0, so the decks integrate with gear, and the states hold only for the step they were made with (`link::maxstep`).

`python3 benches/collect_oppoint.py` renews both files: it measures the input capacitance (repeated until C2 agrees with it within 0.5 pF), runs every key through `signoff sim` on the cores given by `-j` (`make oppoint` gives all of them), and writes the table. On the present block it took about an hour on seven cores from the states of the block before it (input capacitance 5 minutes, the two sweeps 35 minutes, and ss_hot at 3.0 V on both loads 15 minutes more, run again on their own after the bench's last change). It simulates the extracted block when `build/gds/rectifier.gds` exists and the schematic otherwise (`--schematic` forces the schematic). When a key gives no state in its sweep, it is run once more on its own. `python3 benches/collect_oppoint.py --collect` keeps the input capacitance and the sweeps already in `build/oppoint/` and reruns only the keys that are missing, for a table that one stubborn key held up. The power bench refuses a state whose C2 differs from `input_cap.csv`, a state that was made on the schematic for a run on the extracted block (or the reverse), because the extracted block's input capacitance differs, and a table that does not say which netlist each state was made on. A netlist is taken as extracted when its first lines name it so.

## Power bench

`power.tcl` runs 30 cycles from the stored state and measures cycles 21 to 30. A missing key, a failed simulation, or a missing or unreadable raw file makes it exit non-zero. A mean VDC more than 10 mV from the row's vdd, or a VDC change of more than 10 mV from cycle 21 to cycle 30, fails the rows `vdc_target` and `vdc_settled` of `signoff/rectifier.toml` at that condition. They are rows rather than an exit code, so that a planted fault which moves VDC is still judged on the row it aims at, and a stale table still stops the sign-off.

| figure | definition | from |
|---|---|---|
| pce_pct | mean of v(vdc)^2 / R_L over mean of v(vac1, vac2) x i(vac1) | .meas |
| pce_diff_pct | magnitude of pce_pct less the same ratio integrated from the raw file | post |
| vcr | mean VDC over the peak magnitude of v(vac1, vac2) | .meas |
| ripple_mv | peak-to-peak v(vdc) | .meas |
| iq_ua | mean current into vctl | .meas |
| i_reverse_ma | largest current into a vac pin while that pin is below vdc/2, worst side | post |
| off_delay_ns | magnitude of the worst time from the gate falling through vdc/2 to the drain current's zero | post |
| on_delay_ns | magnitude of the worst time from vac falling through 0 V to the gate rising through vdc/2 | post |
| pulses_max | rising vdc/2 crossings of a gate in one measured cycle, the count furthest from one | post |
| vdc_v, drift_mv | mean VDC, and mean of cycle 30 less mean of cycle 21 | post |
| vdc_error_mv, vdc_drift_mv | magnitudes of mean VDC less vdd, and of drift_mv | post |

The block is extracted flat, so device currents cannot be probed. The drain current of MN1 is taken as the current into the vac1 pin while vac1 is below vdc/2, where MP1 is off because its gate (vac2) is high. What the pin adds is its capacitive current, about 0.1 mA.

The current zero of the off-delay is found by extending a line fitted to the drain current over the 1 ns before the gate leaves 90 % of vdc. After an early turn-off C2 takes the leftover current, so the drain current ends with the gate edge and a zero looked for after the edge reads a few tenths of a ns instead of the real delay. `off_delay_signed_ns` and `on_delay_signed_ns` keep the sign of the worst value (positive is late).

Each side must give exactly one off-delay and one on-delay in each measured cycle. A side whose gate stops switching, or falls twice in a cycle, makes `off_delay_ns` nan (and `on_delay_ns` as well when no gate edge lies within a quarter period of a vac fall), so the worst delay can't come from the other side alone, and a nan fails its row.

Input cycles are counted from the start of the run, which is a rising zero crossing of v(vac1, vac2), and the pulse windows are the measured cycles themselves, 20 to 30 periods from the start. The diodes conduct only while the differential input exceeds VDC, so no gate turns on near a crossing. At tt, 3.0 V and 500 ohm gn2 rises at 0.18 of the period and falls at 0.36, and gn1 rises at 0.69 and falls at 0.86 (`signoff sim signoff/rectifier.toml power --corner tt --at vdd=3.0 --at rl=500`). A boundary a quarter period later would sit 5 ns after the turn-on of gn2, and one a quarter earlier inside the conduction of gn1.

## Start-up bench

`startup.tcl` starts the block from rest on the link, as the implant does when it comes into the field. No node has an initial condition, so VDC and every inner node start at 0 V, and the primary is a sine at the amplitude of the key's stored running state (`oppoint.csv`), from its zero at t = 0. The run lasts 250 cycles with a step of at most 300 ps, and the end figures are taken over its last ten cycles. `make startup` runs it at every condition of its rows.

With `dropout` set (a count of cycles, as an `at` entry of the row), the run starts from the stored state instead, cuts the primary at the end of cycle 10, turns it back on after `dropout` cycles at the phase it would have had, and then runs 250 cycles.

| figure | definition |
|---|---|
| vdc_end_v | mean VDC over the last ten cycles |
| vdc_end_error_pct | magnitude of vdc_end_v less the stored state's mean VDC, over the latter |
| pulses_end | rising vdc/2 crossings of a gate in each of the last ten cycles, both sides, the count furthest from one |
| switching_cycle | first cycle from which both gates pulse once in every cycle to the end; nan if the last cycle has no such pulse |
| vdc_peak_v, vac_peak_v | highest VDC, and highest voltage of either pin, over the whole run |
| vac_low_v | lowest voltage of either pin |
| peak_v | the higher of vdc_peak_v and vac_peak_v |
| vdc_back_v | VDC where the primary returns (drop-out runs only) |

A start from rest has no rising zero crossing of v(vac1, vac2) at t = 0, so the cycles are counted on a grid whose phase is the rising zero crossing of the fundamental of v(vac1, vac2) over the last ten cycles, cycle 1 being the one that starts within half a period of t = 0. The fundamental is used because a block that shorts its pins crosses 0 V several times a cycle. The post step fails when that fundamental is under 1 mV, when the run ends before its last cycle, or when a vector is missing.

The rows `startup_pulses`, `startup_vdc` and `startup_rating` of `signoff/rectifier.toml` hold one pulse per cycle, the end VDC within 10 % of the stored state and the peaks within the 5.5 V rating of the g5v0d10v5 devices at every corner, 1.8 V, 3.0 V and 3.3 V, 500 ohm and 2 kohm. `startup_dropout_pulses` and `startup_dropout_vdc` hold the first two after a drop-out of 40 cycles at tt, 3.0 V and 500 ohm. `tests/test_startup.py` checks the post step on synthetic waveforms.

## Wiring bench

The `wiring` bench of `signoff/rectifier.toml` runs `post/wiring.py` on `$SIGNOFF_NETLIST`, the reduced extraction with wire resistance that the block is signed off on (`make extracted`, see `doc/layout.md`). It prints, for each power array, the resistance from the pin to the device terminals, taken as the power in the net's resistors when 1 A leaves the pin and the fingers draw it in proportion to their width (`NET_KIND_FARNET_ohm`, for example `vac1_nfet_gnd_ohm` for vac1 to the MN1 drains), the same with the terminals tied together (`..._short_ohm`), and the Kelvin figures `kelvin1` and `kelvin2`. Only devices of 500 um (w x m) or more count as power arrays, which leaves out the drivers. A net given with `--net` or `--carries` that holds no resistor fails the bench, so an extraction that has lost the wiring of vac1, vac2, vdc, gnd, gn1 or gn2 can't pass. The netlist carries the typical extraction at every corner, so the figures are the same at the three corners.

The rows `wiring_*` hold each pin-to-array figure to 0.1 ohm and each Kelvin figure to 0.02 ohm. The figure includes the diffusion contacts and Magic's diffusion resistance, which the 0.1 ohm of metal and vias does not, so a row that passes also meets the limit.

## Sampler bench

`sampler.tcl` simulates the sample-and-hold cell of one active diode (`cells/sample_hold.spice`) on its own. The cell holds four paths of the same devices. The off path samples vac while gn is high and the on path while s_on_sample is high, each onto its C1, and s_hold then shares C1 with C2. Two reference paths sample gnd on the same phases. Each OTA compares a path with its reference, so charge injection and clock feedthrough are common mode and the difference holds the sampling time alone.

| port | description |
|---|---|
| vac, gnd | sampled input and ground |
| vctl | supply of the phase inverters |
| gn | power NMOS gate, phase of the off-path sampling switches |
| s_on_sample | phase of the on-path sampling switches |
| s_hold | phase of the transfer switches |
| off1, off2, off_ref1, off_ref2 | C1 and C2 of the off path and of its reference |
| on1, on2, on_ref1, on_ref2 | C1 and C2 of the on path and of its reference |

| device | size |
|---|---|
| sampling switch | nfet_g5v0d10v5, 20 / 0.5 um |
| transfer switch | nfet_g5v0d10v5, 4 / 0.5 um |
| dummies | two for each switch at half its width, one on each side, source and drain shorted, on the inverted phase |
| phase inverter | pfet_g5v0d10v5 4 / 0.5 um and nfet_g5v0d10v5 2 / 0.5 um on vctl, one each for gn, s_hold and s_on_sample |
| C1, C2 | cap_mim_m3_1, four units of 5.44 x 5.44 um, 0.250 pF typical, 0.288 pF at ss_hot and 0.215 pF at ff_cold |

The kit gives the MIM 2.0 fF/um^2 on its width and length each increased by 0.15 um (2.23 fF/um^2 and 0.245 um at high capacitance). At ss_hot, 1.8 V and vac = 0 V the sampling switch has 276 ohm, so R_on x C1 is 0.079 ns.

### Sample time

R_on x C1 does not set the sample time, so the switch is sized on the sample time itself. The gate ramps down through the switch's threshold, so the switch's conductance falls linearly to zero and the held value lags vac by about sigma x sqrt(pi/2), where sigma^2 = C1 / (beta x gate slew). At tt and 3.3 V this lag is 0.145 ns against R_on x C1 of 0.027 ns. Against the lag, the switch opens only when the gate reaches its threshold, after the vdd/2 crossing, which is late by 0.27 ns at 3.3 V and a few tens of ps at 1.8 V. A 10 um switch, with R_on x C1 of 0.16 ns, sampled 0.27 ns early at ss_hot and 1.8 V. At 20 um the earliest sample is at ss_hot and 1.8 V and the latest at ff_cold and 3.3 V, with about the same margin.

At tt and 3.3 V the hand calculation gives 0.128 ns: 0.273 ns from the vdd/2 crossing to the threshold (0.830 V) at 3.0 V/ns, less the lag of 0.145 ns with beta = 6.21 mS/V and C1 = 0.250 pF. The conductance is taken from an ngspice DC run of the switch at 1.0 V and 1.2 V of gate, where the lag builds up, because R_on at 3.3 V gives a beta 40 % lower through mobility degradation. The reference path takes the same injection, since vac is within 2 mV of 0 V when the switch opens, so the dummies add nothing to the difference. `tests/test_sampler.py` runs the bench at this point and holds it within 0.03 ns of the hand figure.

Capacitance that the layout adds to off1 moves the 1.8 V figures earlier. With 20 fF more on off1 and off_ref1 the figure at ss_hot and 1.8 V reads -0.168 ns.

### Phase inverters

The inverters are sized so that at 3.3 V each dummy passes 0.8 V at most 60 ps before its switch falls through 0.8 V, at every corner, so the dummy's channel forms as the switch's vanishes. At 1.8 V the inverter's supply is little above the sum of its two thresholds, and the dummy turns on 0.6 ns to 0.7 ns after the switch opens (still 0.42 ns with a 12 um PMOS). The dummies then draw their whole channel charge from C1, while the slow gate returns most of the switch's charge to vac, so off1 holds 30 mV to 130 mV above vac (injection_mv). The reference path holds the same, and only the mismatch between the two paths remains, which this bench does not cover.

### Stimulus

vctl is the row's vdd. vac ramps at 10 mV/ns from -100 mV to +120 mV in each 25 ns cycle, and the gate falls linearly from vdd to 0 V in 1.1 ns (0.88 ns from 90 % to 10 %) with its vdd/2 crossing where vac crosses 0 V. The driver's edges in the power runs take 0.48 ns (ff_cold, 3.3 V) to 0.89 ns (ss_hot, 1.8 V) from 90 % to 10 %. A slower edge moves the sample time further from zero at both supplies, so this one edge is used at every corner.

| phase | in each cycle |
|---|---|
| gn | rises at 1 ns to 2 ns (from the start in the first cycle), vdd/2 crossing at 10 ns |
| s_hold | high from 13.2 ns to 16.2 ns |
| s_on_sample | high from 18.2 ns to the next vdd/2 crossing of gn's rise |

The run starts with every switch on and vac at 0 V for 3 ns, so that every held node starts at 0 V. It runs eight cycles, and C2 = C1 halves the difference between off2 and off1 at each transfer. An `.ic` on the held nodes stopped ngspice on a too-small step where it was released at t = 0.

### Figures

Every figure is taken at the last falling edge of gn. off1 is read 0.5 ns before s_hold rises, and off2 1 ns after it falls.

| figure | definition |
|---|---|
| sample_time_signed_ns | time of vac's 0 V crossing less the gate's vdd/2 crossing, plus (off1 - off_ref1) over the slope of vac (positive is late) |
| sample_time_ns | magnitude of sample_time_signed_ns |
| held_error_mv | off1 - off_ref1, less vac at the gate's vdd/2 crossing |
| held_error2_mv | off2 - off_ref2, less vac at the gate's vdd/2 crossing |
| injection_mv | off1 less vac at the gate's vdd/2 crossing, without the reference |
| slope_mv_per_ns | slope of vac fitted over 1 ns either side of its 0 V crossing |

The bench exits non-zero and prints no figure when ngspice fails or reports an error, as it does for a cell that lacks one of the ports, when a vector is missing, when the gate has no falling vdd/2 crossing, when vac does not cross 0 V within 2 ns of it, when s_hold rises less than 1.5 ns after it, when the run holds a single transfer, or when off2 - off_ref2 moved more than 0.05 mV in the last transfer. The bench probes only the cell's ports, so it runs unchanged on the extracted cell.

`signoff sim signoff/rectifier.toml sampler --schematic --at vdd=1.8,3.3 -j 2` gives:

| corner | vdd (V) | sample_time_signed_ns | held_error2_mv | injection_mv |
|---|---|---|---|---|
| tt | 1.8 | -0.136 | -1.353 | 38.0 |
| tt | 3.3 | 0.121 | 1.192 | 109.3 |
| ss_hot | 1.8 | -0.159 | -1.609 | 30.1 |
| ss_hot | 3.3 | 0.089 | 0.862 | 90.4 |
| ff_cold | 1.8 | -0.109 | -1.088 | 47.8 |
| ff_cold | 3.3 | 0.149 | 1.485 | 128.6 |

## Logic bench

`logic.tcl` simulates the timing logic of one active diode, the cell `logic`, on its own, with the bias subcircuit of `cells/rectifier.spice` feeding its vbp. The gate is driven with pulses of 1 ns edges and 13 ns high at 13.56 MHz from 5 ns, as the driver gives them at 3.0 V and 500 ohm. S_hold carries 60 fF, S_on_sample 30 fF, and the comparator output a 100 kohm pull-up from its own source. Every figure is taken in the third cycle, each edge through vdd/2, and the bench fails when an edge of S_block, S_hold or S_on_sample is not within the cycle that starts at the gate's fall.

| figure | definition |
|---|---|
| block_ns | S_block, rise to fall |
| block_delay_ns | S_block rising after the gate falls |
| hold_delay_ns | S_hold rising after the gate falls |
| hold_ns | S_hold, rise to fall |
| hold_end_ns | S_hold falling before S_block falls |
| hold_gap_ns | S_on_sample rising after S_hold falls |
| sample_end_ns | S_on_sample falling after the gate's next rise |
| out_low_v | comparator output when S_hold rises, while S_block holds it |
| iq_ua | mean vctl current of the cell and the bias over one cycle |

`tests/test_logic_bench.py` runs the bench on a stand-in cell whose phases are sources with known edges. The results of the extracted cell are in `doc/timing.md`.
