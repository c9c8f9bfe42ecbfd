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

The strip holds the control groups, one over the other: the active diode of side 1 (driver row, channel, comparator row), the bias, and the active diode of side 2 (comparator row, channel, driver row). Each group is placed and wired by `place::group`, with its own channel of metal4 tracks. The groups meet through three metal3 buses at the strip's right end (vctl, vbp, and the bias's gnd to side 1).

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

Magic first extracts the block flat at the typical style `ngspice()` (`layout/resistance.tcl` with `CAPS=1`), with resistance on vac1, vac2, vdc, gnd, gn1 and gn2 (`extresist include` for each net, `threshold 0`, `simplify off`, `extresist all`) and capacitance on every net (`ext2spice cthresh 0`). The sense lines of each comparator are part of vac1, vac2 and gnd. No tolerance is set, because a finite one drops every net whose wiring is below its strongest device, which is the whole of a good power path. `post/reduce.py` then reduces the result.

| | Magic | reduced |
|---|---|---|
| devices | 359 | 55 |
| resistors | 290,630 | 603 |
| capacitors | 152,315 | 127 |
| capacitance | 20.4 pF | 10.0 pF |
| time on one core | 57 s | 16 s |

Each resistive net is reduced to its label node and its device terminals by a Schur complement of its conductance matrix, with one sparse factorisation of the eliminated nodes and one solve for each kept node. The fingers of each array are then merged into segments, each one device with m fingers. A finger's figure is the resistance from the label node to its drain plus that to its source with the whole array drawing current, and fingers join a segment while that figure is at most twice the first finger's (`--tolerance 1`). The terminal nodes of a segment become one node, whose impedance to the rest of the net is the mean over its fingers weighted by width. A current that the fingers share in proportion to their width therefore sees the same resistance as in the full network. A coupling under 0.1 % of the strongest path at both of its ends is dropped (`--sparsify 1e-3`). Averaging over a segment can leave a coupling of the wrong sign, which is dropped as well. The largest is 1.6 % of its path, on gnd where the driver fingers merge. The pieces of a net keep the names `NET__*`, so probes and `.ic` reach the label node `NET`.

Before that, poly resistor segments that meet only each other at a metal joint are joined into one device of the summed length, as LVS joins them: the bias's 50 um resistor is drawn as two 25 um segments. The kit's voltage coefficient for res_xhigh_po turns a segment's resistance negative at a few hundred volts across it, so a joint that touches nothing else has operating points near 1e14 V. On the two-segment netlist an operating point of the block alone at tt, with vac held at 2.77 V and vdc at 3.23 V, found one from a bias line of 3.0 V, with the line at 0.13 V and 1.85 mA into vctl, and the power bench's operating point from the stored state at tt, 3.3 V and 500 ohm found it too (iq 2042 uA, VDC 170 mV low). On the joined netlist the same operating points find the working bias (31 uA, and iq 89 uA in the power run). The joint carried 0.9 fF, which goes to the device end of the joined resistor.

Magic writes the capacitance of each resistive net twice, once lumped at its label node, as an extraction without resistance does, and once spread over the nodes of its resistor network from the area of each piece without shielding (2.90 pF on vac1, whose capacitance to the substrate is 0.62 pF). The reduction keeps the lumped values only, 10.0 pF in all, close to the 9.3 pF of signoff's own extraction.

The equal-split resistance of every power path, and the Kelvin figures, are the same in the reduced netlist as in Magic's full network to 1e-5 ohm (`post/wiring.py` on `build/rc/full/rectifier_full.spice` and on `build/rc/rectifier.spice`). At the typical corner they are:

| path | pin to terminals (ohm) |
|---|---|
| vac1 to MN1 drains | 0.217 |
| vac1 to MP1 drains | 0.099 |
| vdc to MP1 sources | 0.159 |
| vdc to MP2 sources | 0.160 |
| gnd to MN1 sources | 0.211 |
| gnd to MN2 sources | 0.212 |
| Kelvin share of gnd, each side | 0.125 |

The `wiring` bench prints these from the netlist that is signed off (`benches/README.md`), and the rows `wiring_*` hold them. The planted fault `vac1_strap_narrow` cuts the metal4 that joins the MN1 drain plate to the via4 array under the vac1 pin down to one 0.8 um line and 60 cuts, which raises vac1 to MN1 to 0.851 ohm (1.061 ohm at the high-resistance corner).

### Merging and run time

The segment count is set by the run time. Ten cycles of the power bench's deck at tt, 3.0 V and 500 ohm were run on one core for each form of the netlist (each alongside three to five other runs on the machine).

| netlist | devices | resistors | 10 cycles |
|---|---|---|---|
| one segment per power array, no coupling dropped | 79 | 2243 | 37.3 s |
| the same, couplings under 0.01 % dropped | 79 | 1378 | 21.8 s |
| 2, 2, 3 and 3 segments, couplings under 0.01 % dropped | 85 | 1610 | 26.7 s |
| 2, 2, 6 and 6 segments, couplings under 0.01 % dropped | 91 | 2004 | 42.2 s |
| one segment per array, drivers merged, under 0.01 % dropped | 61 | 833 | 18.6 s |
| the same, under 0.1 % dropped | 61 | 688 | 15.0 s |
| 2, 2, 3 and 3 segments, drivers merged, under 0.1 % dropped | 79 | 1233 | 28.9 s |

Most of the time goes into factoring the matrix. The Schur complement couples every kept node of a net with every other, and each segment adds a row to that dense block. The power arrays with more segments also leave couplings of the wrong sign of up to 43 % of their path on vdc, because the fingers of a segment, sorted by resistance, are not neighbours on the die. The signed-off netlist is merged as in the last row but one, with the junction areas of each finger kept on its own net. It has 55 devices and 603 resistors, and it runs 30 cycles in 33.6 s on one core (`taskset -c 7 ngspice` on the deck of `signoff sim signoff/rectifier.toml power --corner tt --at vdd=3 --at rl=500`), against the 55 s budget.

### Against signoff's full extraction

signoff's full resistance extraction (`parasitics = "rc"` on the same layout, 25,510 resistors) and the reduced netlist were each run once on the power bench at tt, 3.0 V and 500 ohm, from the same stored state (the capacitance-only states of commit b7390f6). The full run is `signoff sim` of a configuration that differs from `signoff/rectifier.toml` only by `parasitics = "rc"` in place of `extracted`, and the reduced one is `signoff sim signoff/rectifier.toml power --corner tt --at vdd=3 --at rl=500` with those states restored.

| figure | capacitance only | full rc | reduced | reduced less full |
|---|---|---|---|---|
| PCE | 78.0 % | 75.20 % | 75.63 % | +0.44 point |
| VCR | 0.828 | 0.8184 | 0.8204 | +0.0021 |
| off-delay, signed | 6.18 ns | 6.48 ns | 6.32 ns | -0.16 ns |
| on-delay, signed | 3.9 ns | 4.04 ns | 3.99 ns | -0.05 ns |
| mean VDC | 3.000 V | 2.948 V | 2.958 V | +10 mV |
| iq | 72.0 uA | 74.2 uA | 73.9 uA | -0.3 uA |
| run time, one core | 126 s | about 100 min | 34 s | |

Each difference is inside its tolerance (0.5 point, 0.005, 0.2 ns and 0.2 ns), the PCE with the least room. The reduced netlist carries resistance on six nets only and lumps their capacitance at the label node, and signoff's spreads the capacitance of each net over its pieces and puts resistance on every net. With wire resistance the block loses 2.4 points of PCE against capacitance alone (2.8 points in the full extraction), against the 2 points that the floorplan was to leave, and the miss is listed as `kawlay:layout:wiring`.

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

