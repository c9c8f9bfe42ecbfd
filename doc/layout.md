# Layout of the rectifier

The block is 180.5 um by 291.4 um (0.0526 mm2, figure `rectifier.area_um2` of `signoff run signoff/rectifier.toml`). It is drawn by `layout/rectifier.tcl` from `cells/rectifier.spice` with the floorplan of `layout/floor.tcl`.

## Floorplan

Each power array sits in a corner, beside the two pins that it carries, and each pin sits where its two arrays meet.

| pin | edge | layer | place |
|---|---|---|---|
| vac1 | bottom | metal5 | between MN1 and MP1 |
| vac2 | top | metal5 | between MN2 and MP2 |
| gnd | left | metal5 | middle of the gnd block between MN1 and MN2 |
| vdc | right | metal5 | middle of the strip between MP1 and MP2 |
| vctl | right | metal4 | on the bias group's vctl track |

MN1 and MN2 fill the left column with their fingers along x. Their sources go up (or down) on a solid metal5 plate into the gnd block, metal4 and metal5 joined by a via4 array, which runs between them along the left edge. Their drains go across on the holed metal4 plate to the junction with MP, where a via4 array joins it to MP's metal5 drain plate. MP1 and MP2 fill the right column with their fingers along y. Their drains are on metal5, their sources on metal4 run to a band along the array's inner edge, where via4 joins them to the metal5 that covers the whole strip between the arrays. That metal5 is vdc. It feeds the gate drivers through via4 on their vdc tracks and carries the vdc pin.

The strip holds the control groups, one over the other: the active diode of side 1 (driver row, channel, comparator row), the bias, and the active diode of side 2 (comparator row, channel, driver row). Each group is placed and wired by `place::group`, with its own channel of metal4 tracks. The groups meet through four metal3 buses at the strip's right end (vctl, vbp, the bias's gnd to side 1, and the bias's start-up hold to each side's S_block).

Each MN's nearest edge to its group carries the gate strap and two sense taps, a drain bus and a source bus carried out past the strap on metal2. Three metal3 lines, the gate (2 um), the source sense (2 um) and the drain sense (0.8 um), rise from them and step across to the group's tracks in order, so that no line crosses another. Only the sense taps connect the group to its MN's drain and source, so each comparator sees vac and gnd at its own MN's busses, on wires that carry no power current. The group's gnd, and the bias's through it, returns to gnd there and nowhere else.

The MP gates are cross-coupled at the right ends of the arrays. A metal3 line takes vac2 from a drain bus of MP2 down to MP1's upper gate rail, and a metal2 line takes vac1 from MP1 up to MP2's lower rail.

## Power arrays

The power devices are `kawlay::power` arrays (see the package's README).

| device | W x m | fingers per unit x units | contact columns | core (um) |
|---|---|---|---|---|
| MN1, MN2 | 50 um x 22 | 22 x 1 | 2 | 50 x 26.9 |
| MP1, MP2 | 50 um x 120 | 30 x 4 | 1 | 100.6 x 50 |

Metal2 busses cross the fingers at a pitch of 4.17 um (12 busses over 50 um), so no point of a metal1 stripe is more than 4.5 um from a via1 of its own net (at the ends of the fingers, 2.4 um elsewhere). Each array sits in its double guard ring. The MN p-rings join the gnd block through via stacks on the side facing it, and the MP n-rings join the source band the same way. The two rings of each MN are bridged to those of its MP neighbour, n-ring to n-ring on metal1 and p-ring to p-ring on metal2.

## Wiring resistance

`make wiring` extracts the block flat with Magic at the high-resistance corner (extract style `ngspice(hrhc)`), with resistance on vac1, vac2, vdc and gnd (`extresist include` for each net, `threshold 0`, `simplify off`, `extresist all`, `layout/resistance.tcl`), and `post/wiring.py` solves the network. The resistance of a path is the power dissipated in the net's resistors when 1 A leaves the pin and is drawn by the fingers of one device in proportion to their widths. The netlist ends at the device terminals, so the figure holds the diffusion contacts and Magic's diffusion resistors as well. The contacts are given apart from the cut count, at 280 ohm per n+ cut and 840 ohm per p+ cut (the hrhc variant of the kit's Magic technology).

| path | pin to terminals (ohm) | contacts (cuts, ohm) | metal, vias and diffusion (ohm) |
|---|---|---|---|
| vac1 to MN1 drains | 0.301 | 3234, 0.087 | 0.214 |
| vac2 to MN2 drains | 0.301 | 3234, 0.087 | 0.214 |
| vac1 to MP1 drains | 0.141 | 8820, 0.095 | 0.046 |
| vdc to MP1 sources | 0.215 | 9408, 0.089 | 0.126 |
| gnd to MN1 sources | 0.296 | 3528, 0.079 | 0.217 |
| gnd to MN2 sources | 0.298 | 3528, 0.079 | 0.219 |

`tests/test_wiring_extraction.py` checks the chain on a drawn structure, a 50 um nfet whose drain reaches its pin through a via2 array and a 2 um metal3 strap. Lengthening the strap by 20 um adds 0.560 ohm (10 squares at 0.056 ohm/sq), and going from 2 x 2 to 4 x 4 via2 cuts removes 1.486 ohm against 1.5 ohm from the cut count (8 ohm per cut).

MP2 reads as MP1 within 0.001 ohm. The limit is 0.1 ohm of metal and vias from each pin, so only vac to MP meets it, and the miss is listed as `kawlay:layout:wiring`. Magic lumps each stripe's contacts at the middle of the finger, which adds a metal1 path of half a finger that the drawn vias do not have, so the figures are upper bounds.

Most of the gnd figure is the gnd block. Magic gives 0.076 ohm from the gnd pin, at the middle of the left edge, to MN1's source plate about 110 um below, because the strip between the arrays is 175 um high. The drain path of MN runs 50 um along its fingers on metal3 and metal4 to the junction with MP.

The Kelvin figure is the voltage between the comparator's reference source and the mean of its MN's source terminals, per ampere of MN current (`kelvin1`, `kelvin2` of `make wiring`). Since the active diode gained its offset devices, the reference diode returns to gnd through the node ref, which MB1 shorts to gnd outside the on window and the reference resistor joins to gnd inside it; the tap is then the gnd end of MB1, the path of the reference current outside the window (`post/wiring.py`, `sense_nodes`). It is 0.181 ohm on both sides against 0.02 ohm, and it holds the MN source contacts and diffusion (about 0.11 ohm) as well as the metal1, via1 and bus between them and the tap. Note that at the current zero, where the comparator acts, no other current flows in that path, so its error there comes only from the control and gate-drive currents of the group.

## Sign-off netlist with wire resistance

The block is signed off on its own extraction, `build/rc/rectifier.spice`, which `make extracted` builds from the GDS and which the `extracted` key of the rectifier's cell in `signoff/rectifier.toml` names. Every fault's build command rebuilds it too, so that a layout fault is simulated on its own wiring.

Magic first extracts the block flat at the typical style `ngspice()` (`layout/resistance.tcl` with `CAPS=1`), with resistance on 33 nets (`extresist include` for each net, `threshold 0`, `simplify off`, `extresist all`) and capacitance on every net (`ext2spice cthresh 0`):

- the power, gate and sense nets vac1, vac2, vdc, gnd, gn1 and gn2 (the sense lines of each comparator are part of vac1, vac2 and gnd);
- the inner nets that signoff's full `rc` extraction of the same layout carries resistance on: vctl, vbp, the bias's bias_x, bias_y and bias_z, and on each side the driver's n1, n2 and n3, the comparator's out, mirror, inject_off, inject_on and ref, and the offset devices' c1, c3 and c4.

`layout/rectifier.tcl` labels each side's inner nets in the top cell at the left end of their tracks, with signoff's names for the schematic's nets (xdiode1_xdriver_n3 for side 1's Xdiode1/Xdriver/n3). Magic names an unlabelled net after a corner of its geometry, which moves with the layout, and once such a net carries resistance it writes no lumped capacitance for it. No tolerance is set, because a finite one drops every net whose wiring is below its strongest device, which is the whole of a good power path. `post/reduce.py` then reduces the result (`make extracted`; the counts below are of the netlist of this commit's layout, the times of one run on one core):

| | Magic | reduced |
|---|---|---|
| devices | 381 | 63 |
| resistors | 304,059 | 1,053 |
| capacitors | 159,518 | 554 |
| capacitance | 22.0 pF | 10.57 pF |
| time on one core | 41 s | 6 s |

Each resistive net is reduced to its label node and its device terminals by a Schur complement of its conductance matrix, with one sparse factorisation of the eliminated nodes and one solve for each kept node. The fingers of each array are then merged into segments, each one device with m fingers. A finger's figure is the resistance from the label node to its drain plus that to its source with the whole array drawing current, and fingers join a segment while that figure is at most twice the first finger's (`--tolerance 1`). The terminal nodes of a segment become one node, whose impedance to the rest of the net is the mean over its fingers weighted by width. A current that the fingers share in proportion to their width therefore sees the same resistance as in the full network. A coupling under 0.1 % of the strongest path at both of its ends is dropped on the six power, gate and sense nets (`--sparsify 1e-3`), and under 1 % on the inner nets (`--net-sparsify NET=1e-2`), which carry tens of small devices each and whose dense couplings cost more run time than the power nets' (below). Averaging over a segment can leave a coupling of the wrong sign, which is dropped as well. The pieces of a net keep the names `NET__*`, so probes and `.ic` reach the label node `NET`.

Before that, poly resistor segments that meet only each other at a metal joint are joined into one device of the summed length, as LVS joins them: the bias's 50 um resistor is drawn as two 25 um segments. The kit's voltage coefficient for res_xhigh_po turns a segment's resistance negative at a few hundred volts across it, so a joint that touches nothing else has operating points near 1e14 V. On the two-segment netlist an operating point of the block alone at tt, with vac held at 2.77 V and vdc at 3.23 V, found one from a bias line of 3.0 V, with the line at 0.13 V and 1.85 mA into vctl, and the power bench's operating point from the stored state at tt, 3.3 V and 500 ohm found it too (iq 2042 uA, VDC 170 mV low). On the joined netlist the same operating points find the working bias (31 uA, and iq 89 uA in the power run). The joint carried 0.9 fF, which goes to the device end of the joined resistor.

Magic writes the capacitance of each resistive net twice: once lumped at its label node, as an extraction without resistance does, and once spread over the nodes of its resistor network from the area of each piece, to the substrate only and without shielding (2.90 pF on vac1, whose capacitance to the substrate is 0.62 pF). The reduction keeps the lumped values, 10.57 pF in all, and takes only the shape of the spread copy. A port's capacitance (vac1, vac2, vdc, vctl, gnd) stays on its label node, where the bench drives it. On every other resistive net, each lumped capacitor's end is laid over the net's kept nodes in the shares that the spread copy gives them: each piece's capacitance is moved to the kept nodes by their weights in its voltage at DC, and the two largest shares are kept and scaled to the whole (`--cap-nodes 2`). A coupling between two such nets is laid over both ends, share times share. `tests/test_reduce.py` holds a three-node chain against a hand calculation (3 fF and 1 fF of a 4 fF piece, and the reverse with the resistors swapped). signoff's full `rc` netlist, read for comparison, holds each net's capacitance in four equal parts at four nodes of its network.

The equal-split resistance of every power path is the same in the reduced netlist as in Magic's full network within 1.1e-5 ohm, and the Kelvin figures within 1e-4 ohm (`post/wiring.py` without `--min-width` on `build/rc/full/rectifier_full.spice` and on `build/rc/rectifier.spice`). At the typical corner the `wiring` bench of `signoff run signoff/rectifier.toml` prints:

| path | pin to terminals (ohm) |
|---|---|
| vac1 to MN1 drains | 0.216 |
| vac1 to MP1 drains | 0.099 |
| vdc to MP1 sources | 0.161 |
| vdc to MP2 sources | 0.162 |
| gnd to MN1 sources | 0.216 |
| gnd to MN2 sources | 0.218 |
| Kelvin figure, side 1 and side 2 (`kelvin1`, `kelvin2`) | 0.216, 0.218 |

The `wiring` bench prints these from the netlist that is signed off (`benches/README.md`), and the rows `wiring_*` hold them. The planted fault `vac1_strap_narrow` cuts the metal4 that joins the MN1 drain plate to the via4 array under the vac1 pin down to one 0.8 um line and 60 cuts, which raises vac1 to MN1 to 0.806 ohm in the netlist signed off (1.061 ohm at the high-resistance corner, `make wiring`).

### Merging and run time

The segment count is set by the run time. On the layout before the cell adiode, with resistance on the six power, gate and sense nets only, ten cycles of the power bench's deck at tt, 3.0 V and 500 ohm were run on one core for each form of the netlist (each alongside three to five other runs on the machine).

| netlist | devices | resistors | 10 cycles |
|---|---|---|---|
| one segment per power array, no coupling dropped | 79 | 2243 | 37.3 s |
| the same, couplings under 0.01 % dropped | 79 | 1378 | 21.8 s |
| 2, 2, 3 and 3 segments, couplings under 0.01 % dropped | 85 | 1610 | 26.7 s |
| 2, 2, 6 and 6 segments, couplings under 0.01 % dropped | 91 | 2004 | 42.2 s |
| one segment per array, drivers merged, under 0.01 % dropped | 61 | 833 | 18.6 s |
| the same, under 0.1 % dropped | 61 | 688 | 15.0 s |
| 2, 2, 3 and 3 segments, drivers merged, under 0.1 % dropped | 79 | 1233 | 28.9 s |

Most of the time goes into factoring the matrix. The Schur complement couples every kept node of a net with every other, and each segment adds a row to that dense block. The power arrays with more segments also leave couplings of the wrong sign of up to 43 % of their path on vdc, because the fingers of a segment, sorted by resistance, are not neighbours on the die. The netlist was merged as in the last row but one, with the junction areas of each finger kept on its own net.

On this commit's layout, the forms below were run for 30 cycles on one core, each with `taskset -c 7 ngspice` on the deck of `signoff sim ... power --corner ss_hot --at vdd=1.8 --at rl=500`, alongside five to seven other runs on the machine. Every form merges each power array into one segment and the drivers as above.

| netlist | devices | resistors | capacitors | 30 cycles |
|---|---|---|---|---|
| six nets, capacitance on the label nodes (the netlist signed off before) | 74 | 661 | 198 | 22.3 s |
| 33 nets, capacitance on the label nodes | 63 | 1213 | 198 | 38.3 s |
| 33 nets, capacitance over two kept nodes | 63 | 1213 | 554 | 46.5 s |
| 33 nets, capacitance over four kept nodes | 63 | 1213 | 1587 | 71.0 s |
| 33 nets, over two kept nodes, every coupling under 1 % dropped | 63 | 764 | 554 | 26.0 s |
| 33 nets, over two kept nodes, inner nets' couplings under 1 % dropped (signed off) | 63 | 1053 | 554 | 34.3 s |
| 33 nets, no finger merged | 380 | 52,332 | 554 | over 15 min (the bench's time-out) |

The signed-off form keeps the power nets' couplings down to 0.1 %, so that the wiring figures stay those of the full network. Against the form with every coupling under 1 % dropped, its figures at ss_hot, 1.8 V differ by under 0.001 point of PCE, 0.0001 of VCR and 0.04 ns of either delay.

### Against signoff's full extraction

`make rc_compare` runs the comparison outside CI. `post/rc_config.py` writes the configuration of the full extraction from `signoff/rectifier.toml`, so that the two differ only in the rectifier's netlist (`parasitics = "rc"` in place of `extracted`) and in the power bench's time-out. Each point runs the power bench once on each netlist, from the same stored state, and `post/rc_compare.py` prints the differences, the netlist signed off less the full one, and fails past the plan's tolerances: 0.5 point of PCE, 0.005 of VCR, 0.2 ns of either delay. signoff's full netlist of this layout has 381 devices, 24,568 resistors and 777 capacitors, with resistance on the same 33 nets and on the joint of the bias's resistor. A full run took 57 min to 63 min on one core, five of them at once, against 34 s for the netlist signed off at ss_hot, 1.8 V (above).

The table was made from the states of commit 0b28ae6 (`benches/oppoint.csv` of that commit, made on the six-net netlist), with the runs `signoff sim build/rcfull/rectifier_rc.toml power --corner C --at vdd=V --at rl=500` (full) and the same command on `signoff/rectifier.toml` with each form of the netlist, each into its own folder; the differences were printed by `post/rc_compare.py` from their logs. Before is the six-net netlist signed off at commit 0b28ae6 (its reduction of this layout), after is the netlist signed off now. Delays are signed; a positive difference of PCE means the netlist signed off is optimistic.

| point, 500 ohm | figure | full rc | before | difference | after | difference |
|---|---|---|---|---|---|---|
| tt, 3.0 V | PCE (%) | 62.39 | 64.93 | +2.53 | 63.93 | +1.54 |
| | VCR | 0.7941 | 0.8034 | +0.0093 | 0.7986 | +0.0045 |
| | off-delay (ns) | 10.29 | 9.57 | -0.72 | 9.82 | -0.47 |
| | on-delay (ns) | 3.28 | 3.20 | -0.08 | 3.27 | -0.01 |
| | mean VDC (V) | 2.923 | 3.000 | +0.077 | 2.972 | +0.050 |
| tt, 1.8 V | PCE (%) | 35.69 | 41.69 | +6.00 | 39.08 | +3.38 |
| | VCR | 0.6672 | 0.7007 | +0.0335 | 0.6846 | +0.0174 |
| | off-delay (ns) | -29.77 | 32.40 | +62.2 | 148.0 | +177.8 |
| | on-delay (ns) | 5.60 | 4.79 | -0.80 | 5.17 | -0.42 |
| | mean VDC (V) | 1.655 | 1.801 | +0.145 | 1.738 | +0.083 |
| ss_hot, 1.8 V | PCE (%) | 26.96 | 28.95 | +1.99 | 28.20 | +1.24 |
| | VCR | 0.6453 | 0.6583 | +0.0130 | 0.6525 | +0.0072 |
| | off-delay (ns) | -15.08 | -19.89 | -4.82 | -17.70 | -2.62 |
| | on-delay (ns) | 5.76 | 5.42 | -0.33 | 5.60 | -0.15 |
| | mean VDC (V) | 1.738 | 1.800 | +0.062 | 1.778 | +0.041 |
| ss_hot, 3.0 V | PCE (%) | 43.10 | 49.11 | +6.02 | 47.40 | +4.30 |
| | VCR | 0.7307 | 0.7591 | +0.0284 | 0.7496 | +0.0188 |
| | off-delay (ns) | 17.45 | 13.64 | -3.80 | 14.51 | -2.94 |
| | on-delay (ns) | 3.91 | 3.68 | -0.24 | 3.79 | -0.13 |
| | mean VDC (V) | 2.692 | 2.999 | +0.307 | 2.912 | +0.221 |
| ff_cold, 3.3 V | PCE (%) | 76.66 | 77.52 | +0.86 | 77.07 | +0.41 |
| | VCR | 0.8428 | 0.8485 | +0.0058 | 0.8449 | +0.0021 |
| | off-delay (ns) | 7.36 | 6.96 | -0.40 | 7.11 | -0.24 |
| | on-delay (ns) | 2.80 | 2.74 | -0.06 | 2.80 | +0.00 |
| | mean VDC (V) | 3.289 | 3.299 | +0.010 | 3.293 | +0.004 |

The netlist signed off is still optimistic beyond the tolerances: on PCE at four points, on VCR at three, and on the off-delay at every point; the on-delay is within 0.2 ns at four points. Only ff_cold, 3.3 V is within every tolerance but the off-delay's. At tt, 1.8 V the off-delay is not a delay: the uncompensated block turns off while the drain current is still far from zero and its slope is shallow, and the line fitted to the current before the gate edge (`post/waveforms.py`) crosses zero tens to hundreds of nanoseconds away, on either side.

The states were made on the six-net netlist, so on the others VDC falls from the start of each run, and faster on the full one (at ss_hot, 3.0 V by 50 mV between cycles 21 and 30, where the rows hold 10 mV). A later off-delay costs VDC, and a lower VDC slows the driver and delays the turn-off further, so the differences in the 30-cycle figures are larger than those of the netlists themselves. At cycle 2 of the same runs at ss_hot, 3.0 V, with VDC within 30 mV of its start on every netlist, the off-delay reads 13.24 ns before, 13.59 ns after and 14.18 ns on the full netlist, and the on-delay 3.68 ns, 3.75 ns and 3.75 ns.

What makes the difference was found at ss_hot, 3.0 V, the point with the largest gap, on three-cycle runs from the same state, with the resistance of named nets taken out of the full netlist (their pieces joined into the label node) and of the reduced one. The figures are those of the second cycle.

| netlist | off-delay (ns) | on-delay (ns) | mean VDC (V) |
|---|---|---|---|
| full rc | 14.00 | 3.75 | 2.978 |
| full rc, driver nets without resistance | 13.73 | 3.70 | 2.984 |
| full rc, comparator and offset nets without resistance | 13.81 | 3.75 | 2.981 |
| full rc, every inner net without resistance | 13.47 | 3.68 | 2.990 |
| full rc, vac1, vac2, vdc and gnd without resistance | 13.42 | 3.68 | 3.025 |
| reduced, six nets (before) | 12.97 | 3.68 | 3.006 |
| reduced, 33 nets, capacitance on the label nodes | 13.35 | 3.75 | 2.996 |
| reduced, 33 nets (after) | 13.35 | 3.75 | 2.996 |
| reduced, 33 nets, no finger merged | 13.34 | 3.75 | 2.996 |
| signoff's full rc netlist reduced by `post/reduce.py` as the netlist signed off is | 13.84 | 3.76 | 2.978 |

The inner nets add 0.53 ns to the full netlist's off-delay, the driver's 0.27 ns and the comparator's and offset devices' 0.19 ns, and 0.07 ns to its on-delay; the reduced netlist takes 0.38 ns and 0.07 ns of that. The merging is not what is left: the same 33 nets with no finger merged read as the netlist signed off within 0.01 ns. Nor is the reduction: signoff's own full netlist, reduced by `post/reduce.py` with the same options (its capacitance taken as the lumped copy and as the shape), reads within 0.16 ns of the off-delay and 1 mV of VDC of the full netlist. What is left is the extraction itself. Magic's network in `layout/resistance.tcl` has 304,059 resistors, every contact and via cut one of them; signoff's has 24,568, and its script, which makes every label a port (`port makeall`) before it extracts, writes 304,038 on its own flattened GDS without that command. The paths from a label to the small devices come out 4 ohm to 9 ohm higher in signoff's network, while those to the power arrays agree within 0.002 ohm: from the gnd pin to the sources of each driver's last stage 30.8 ohm against 24.5 ohm, from gn1 to the driver's drains 17.1 ohm and 21.2 ohm against 12.8 ohm and 16.9 ohm, from gnd to the MIM capacitor 23.0 ohm against 14.4 ohm. The inner nets' own paths agree within 2 ohm. The same command in `layout/resistance.tcl` made Magic stop on a segmentation fault after its warnings that the cell adiode's port labels, flattened, short to each other and to gnd (the block tied s_block to gnd then), so no extraction of the project's with it was run. Where the capacitance of the inner nets sits changes the off-delay by up to 0.5 ns at ss_hot, 1.8 V (30 cycles: -17.01 ns on the label nodes, -17.57 ns over two kept nodes, -17.46 ns over four, -17.53 ns over every kept node), but it moves it away from the full netlist's -15.08 ns as often as toward it.

Three forms were tried to close the gap: the six nets with the capacitance on the label nodes (before), the 33 nets with the capacitance on the label nodes, and the same with the capacitance laid over two or four kept nodes (after); a fourth, with no finger merged, changed nothing and ran past the bench's 15 minutes for 30 cycles. What limits the netlist signed off is the difference between Magic's two networks of the same wiring, which lies in the paths through the contacts of the small devices and the gnd and gate straps to them, not in the reduction.

Capacitance-only figures are not the block's figures: with capacitance only, from the states of that netlist, the block read PCE 78.0 % at tt, 3.0 V on the layout before the cell adiode.

## Gate delay

One MN finger is 50 um by 0.5 um, contacted at both ends. Its poly is 100 squares at 48.2 ohm/sq (55.8 ohm/sq at hrhc), 4.82 kohm (5.58 kohm), from the `resist (allpolynonres)/active` line of the kit's Magic technology. Its gate capacitance at 3.0 V, from an ngspice AC run at 1 MHz (`study/gate/finger_cap.spice`, tt), is 85.2 fF. RC/8 is 0.051 ns (0.059 ns at hrhc), under the 0.1 ns rule. `python3 post/gate_delay.py --cap build/gate/finger_cap.txt` prints these figures.

A second simulation splits the finger into 20 segments of poly and 2.5 um devices, driven at both ends by a step (`study/gate/finger_rc.spice`). The centre crosses 50 % 35.4 ps after the ends, against 36.2 ps for a distributed line (0.0947 RC with the 79.4 fF that the swing charges). The RC/8 figure is therefore an upper bound. The strap and rails that feed the fingers add about 2 ps for MN, from their geometry (2.4 ohm of metal3 strap along the 52 um edge into 1.87 pF).

## Current density

The kit gives no current-density rules under the PDK root. The only values from SkyWater are the `DCCURRENTDENSITY AVERAGE` statements in the LAYER blocks of the sky130_fd_sc_hd technology LEF, given as the average current at Tj = 90 C. They are used here as the rule.

| layer | rule |
|---|---|
| metal1, metal2 | 2.8 mA/um |
| metal3, metal4 | 6.8 mA/um |
| metal5 | 10.17 mA/um |
| mcon | 0.36 mA per cut |
| via | 0.29 mA per cut |
| via2, via3 | 0.48 mA per cut |
| via4 | 2.49 mA per cut |

The LEF gives no value for li1 or licon, and the licon cuts are held here to the mcon rule.

The peak pin current at 3.3 V and 500 ohm is 189 mA at ff_cold (180 mA at tt, 142 mA at ss_hot, `i_peak_ma` of the power bench in `signoff run signoff/rectifier.toml`), and the load draws 6.6 mA on average. The table holds each structure to the rule at that peak, which is stricter than the average current that the rule names. The currents of one stripe, bus or strip are the peak divided among them.

| structure | size | current at the peak | rule | met |
|---|---|---|---|---|
| MN drain metal1 stripe, end segment | 0.6 um, 4.45 um of finger | 1.5 mA | 1.68 mA | yes |
| MN drain mcon, one stripe | 276 cuts | 17 mA | 99 mA | yes |
| MN drain licon, one stripe | 294 cuts | 17 mA | 106 mA | yes |
| MN drain via1, one stripe | 132 cuts | 17 mA | 38 mA | yes |
| MN drain metal2 bus between strips | 3.67 um | 8 mA | 10.3 mA | yes |
| MN drain via2, one crossing | 64 cuts | 8 mA | 31 mA | yes |
| MN drain metal3 strips and metal4 plate at the core edge | 13.7 um and 18.1 um | 189 mA | 216 mA | yes |
| MN source metal5 plate | 50 um | 189 mA | 508 mA | yes |
| gnd block, metal4 and metal5 | 56 um each | 189 mA | 952 mA | yes |
| junction of MN and MP drains, via4 | 140 cuts | 189 mA | 349 mA | yes |
| MP drain metal5 plate | 50 um | 189 mA | 508 mA | yes |
| MP drain metal1 stripe, end segment | 0.26 um, 4.45 um of finger | 0.28 mA | 0.73 mA | yes |
| MP source metal4 plate and metal3 strips | 59 um and 45 um | 189 mA | 707 mA | yes |
| MP source band to the strip, via4 | 152 cuts | 189 mA | 378 mA | yes |
| MN gate line, metal3 | 2 um | 26 mA | 13.6 mA | no |

The gate line carries the gate's charge, 1.87 pF at up to 13.9 V/ns at ff_cold and 3.3 V (26 mA), for a fraction of a nanosecond each cycle, and 0.08 mA on average (1.87 pF x 3.3 V x 13.56 MHz). It meets the rule on the average current that the rule names and misses it on the peak.

