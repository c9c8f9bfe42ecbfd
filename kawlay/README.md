# Kawlay

Kawlay is a Tcl package of layout generators for the SKY130 thick-oxide devices. Each generator takes a parameter dict, paints a cell in Magic from drawn layers only, labels its ports on metal and returns the cell's bounding box and pin rectangles. The SPICE netlist of the same parameters comes from the netlister, which never reads the layout.

Parameter checking (`params.tcl`), geometry (`plan.tcl`, with `array.tcl` for the power arrays, `plan_switch.tcl` and `plan_mim.tcl`) and the netlister (`netlist.tcl`) are plain Tcl and load in `tclsh`. The drawing procs (`draw.tcl`, `mos.tcl`, `guard.tcl`, `res.tcl`, `power.tcl`, `switch.tcl`, `mim.tcl`) need Magic 8.3 with the sky130A technology.

```tcl
lappend auto_path /path/to/repo/kawlay
package require kawlay
```

All sizes are in um and must lie on the 0.005 um grid. A parameter out of range is refused with an error that names it, before anything is drawn.

## Cells and origins

With a `name` parameter, the generator creates that cell (or empties it when it exists), makes it the edit cell and draws into it. Without `name`, it draws into the current edit cell, shifted by `origin`. The second form puts a device and its guard ring into one cell.

Ports are made with `port make` in the order listed below, so a new cell numbers them from 1.

## kawlay::mos

A multi-finger nfet_g5v0d10v5 or pfet_g5v0d10v5. The gates are vertical poly fingers over one diffusion per row. Each source and drain column carries a contact, li, metal1 and via1 strip over the whole finger and a metal2 strip that runs to its rail. Sources run down to a metal2 rail under the row, drains up to a metal2 rail over it. Gates are joined by a poly bar with a poly contact, li and a metal1 bar on the chosen end.

| parameter | default | range |
|---|---|---|
| kit | sky130A | sky130A |
| device | nfet_g5v0d10v5 | nfet_g5v0d10v5, pfet_g5v0d10v5 |
| w | 1 | 0.42 to 100, finger width |
| l | 0.5 | 0.5 to 20 |
| nf | 1 | 1 to 400, fingers per row |
| nrow | 1 | 1 to 40 |
| gatestrap | top | top, bottom, both |
| tap | 0 | 1 draws a body tap strip at each end of the rows |
| railw | 0.5 | 0.3 to 20, width of the source and drain rails |
| name | (none) | cell to create |
| origin | {0 0} | lower left corner of the first row's diffusion |
| label | 1 | 0 leaves the ports unlabelled |

Odd rows are mirrored, so neighbouring rows share a rail and the rails alternate source, drain, source. `top` is the drain side of every row, which is the top of row 0. When there is more than one gate bar, a vertical metal1 strap on the left joins them. With more than one row, the source rails are joined by a metal2 strap on the left and the drain rails by one on the right.

The pfet's n-well extends 0.33 um beyond its diffusion and taps. Without `tap`, nothing ties it, so a pfet cell needs `tap 1` or a tap placed within the well by the level above. The nfet's body is the substrate, tied by `tap 1` or by a guard ring.

### Returned dict

| key | value |
|---|---|
| cell | cell drawn into |
| bbox | {x0 y0 x1 y1} of every layer, the n-well included |
| pins | d, g, s and b, each a list of {x0 y0 x1 y1} rectangles (b is empty without a tap) |
| layers | metal layer of each pin |
| pitch | finger pitch |
| params | the checked parameters with defaults filled in |

The label of each port sits on the first rectangle of its list.

| pin | layer | position (from the origin, W = w, R = railw) |
|---|---|---|
| s | metal2 | rail under row 0, y from -0.52 - R to -0.52, x from 0 to the diffusion length; every even rail |
| d | metal2 | rail over row 0, y from W + 0.52 to W + 0.52 + R; every odd rail |
| g | metal1 | bar 0.23 um high, y from W + 0.22 to W + 0.45 (top) or -0.45 to -0.22 (bottom), x from 0.285 to the length less 0.285; every bar and the strap at x -0.4 to -0.14 |
| b | metal1 | strip 0.26 um wide centred 0.69 um outside each end of the diffusion, over the height of all rows |

### Sizes

| quantity | value |
|---|---|
| finger pitch | l + 0.28 |
| diffusion length of a row | nf x pitch + 0.29 |
| row pitch | w + 1.04 + railw |
| cell height | nrow x row pitch + railw |
| extra width with taps | 0.835 at each end (1.165 for the pfet, whose well covers the taps) |

At l = 0.5 the pitch is 0.78 um, so 60 fingers take 47 um.

The latch-up rule wants every source and drain within 15 um of a p-tap (or n-tap for the pfet). With taps at the ends only, a row of more than 36 fingers at l = 0.5 (about 28.8 um of diffusion) breaks that rule, and a guard ring alone allows about 35. Note that this holds inside a guard ring too. Larger devices are split into rows with `nrow`.

## kawlay::guard

A double ring around a box. The inner ring is a p-tap (mvpsd) in the substrate, the outer one an n-tap (mvnsd) in its own n-well ring. Both taps are contacted all the way round and covered by a closed li and metal1 ring.

| parameter | default | range |
|---|---|---|
| kit | sky130A | sky130A |
| box | (required) | {x0 y0 x1 y1} to enclose |
| width | 0.41 | 0.41 or more, p-tap ring width |
| nwidth | 0.41 | 0.41 or more, n-tap ring width |
| space | 0.5 | 0 or more, from the box to the p-tap ring |
| gap | 1.1 | 0.43 or more, from the p-tap ring to the n-well ring |
| pnet | gnd | net of the p-tap ring |
| nnet | vdc | net of the n-tap ring |
| name | (none) | cell to create |
| origin | {0 0} | shift of the box |
| label | 1 | 0 leaves the ports unlabelled |

The n-well ring extends 0.33 um on each side of the n-tap, so with the defaults the ring adds 3.08 um on every side of the box. A pfet's own n-well must stay 2 um from the n-well ring. The defaults meet that when the box is the pfet's bbox.

The returned dict has cell, bbox, params, pins and layers. Pins are keyed by net name, each a list of the four metal1 sides of its ring (bottom, top, left, right), with the label on the bottom side.

## kawlay::res

A sky130_fd_pr__res_xhigh_po resistor of one of the kit's fixed widths, drawn as `nseg` straight vertical segments in series. Each segment is an `xres` body between two `xpc` heads 2.16 um long, and each head carries li, viali and a metal1 plate of its own size. Neighbouring segments are joined by a metal1 bar over both heads, at the top between segments 0 and 1, at the bottom between 1 and 2, and so on. Nothing is bent, so Magic extracts one device per segment.

| parameter | default | range |
|---|---|---|
| kit | sky130A | sky130A |
| w | 0.35 | 0.35, 0.69, 1.41, 2.85, 5.73 |
| l | 10 | 0.51 to 500, length of each segment |
| nseg | 1 | 1 to 100, segments in series |
| name | (none) | cell to create |
| origin | {0 0} | lower left corner of segment 0's lower head |
| label | 1 | 0 leaves the ports unlabelled |

These are the only widths the sky130A extraction rules name. `l` is the device length that Magic extracts and the model takes. The drawn body is 0.16 um shorter, because extraction adds 0.08 um at each end, as in the kit's own cells. The body must be at least 0.35 um long under poly.1a, which sets the minimum of 0.51 um. The kit's cell allows 0.5 um but that body fails Magic's DRC.

The body is in the substrate and nothing in the cell ties it. The level above must place a p-tap on gnd near it, for instance `kawlay::guard` with the returned bbox as its box. Its default space of 0.5 um meets the 0.48 um that poly.9 wants from the body and heads to any diffusion. An n-type diffusion must stay 0.8 um away, because of the implant that Magic draws around the resistor.

### Returned dict

| key | value |
|---|---|
| cell | cell drawn into |
| bbox | {x0 y0 x1 y1} of every layer |
| pins | p and n, each a list of one {x0 y0 x1 y1} rectangle |
| layers | metal1 for both pins |
| length | total length, nseg x l |
| params | the checked parameters with defaults filled in |

| pin | layer | position (from the origin, W = w, P = w + 0.48, H = l + 4.16) |
|---|---|---|
| p | metal1 | lower head of segment 0, x from 0 to W, y from 0 to 2.16 |
| n | metal1 | head of the last segment, x from (nseg - 1) x P to that plus W; y from H - 2.16 to H when nseg is odd, 0 to 2.16 when even |

### Sizes

| quantity | value |
|---|---|
| segment pitch | w + 0.48 |
| cell width | nseg x pitch - 0.48 |
| cell height | l + 4.16 |

Three 0.35 um segments of 14.33 um take 2.01 by 18.49 um.

Note that once a new resistor cell has been written with `gds write`, or checked under `drc(full)`, Magic extracts it without its resistors in the same session. Extract it from the saved .mag in a fresh session. The sign-off flow reads the GDS afresh and is not affected.

## kawlay::power

A power device: units of vertical fingers side by side, each unit between two body taps that sit on the source, wired for current and drawn inside its double guard ring. A power device is never drawn without the ring, so `guard 0` is refused.

Each source and drain stripe carries its contacts, li and metal1 over the whole finger (`contacts 2` draws two contact columns on a 0.6 um stripe). Metal2 busses cross the fingers, alternately source and drain, at a pitch that keeps the metal1 path from any point of a stripe to a via1 of its own net under `reach`. Metal3 strips run over the busses the other way, alternately the two nets, joined to the busses of their net by via2 arrays. The net named by `top` goes up through metal4 islands to a solid metal5 plate. The other net covers the rest of metal4, a plate with a hole round each island, joined to its strips by via3 over their whole length. The outer strips always carry the metal4 net, so no hole reaches the plate's edges and the level above can join the plate anywhere round it.

The gates are contacted at both ends of every finger. Each end has a poly bar, a metal1 bar and metal2 and metal3 rails with via arrays. The rails are joined by metal3 straps on the sides listed in `straps`.

| parameter | default | range |
|---|---|---|
| kit | sky130A | sky130A |
| device | nfet_g5v0d10v5 | nfet_g5v0d10v5, pfet_g5v0d10v5 |
| w | 50 | 5 to 50, finger width |
| l | 0.5 | 0.5 to 2 |
| nf | 22 | 2 to 36, even, fingers per unit |
| units | 1 | 1 to 16 |
| contacts | 2 | 1 or 2 contact columns per stripe |
| reach | 5 | 1.5 to 10, longest metal1 path to a bus via |
| top | s | d or s, the net of the metal5 plate |
| rotate | 0 | 1 lays the fingers along x |
| straps | low high | sides with a gate strap (low and high x before rotation) |
| sense | (none) | {net side reach} entries, see below |
| guard | 1 | must be 1 |
| ringw | 0.41 | 0.41 or more, width of both rings |
| space | 2.5 | 0.5 or more, from the array to the p-tap ring |
| pnet, nnet | gnd, vdc | nets of the two rings |
| name, origin, label | | as for kawlay::mos |

The finger width is held to 50 um because the gate delay of a finger contacted at both ends grows with its square (0.05 ns at 50 um, 0.2 ns at 100 um). Units of 36 fingers at most keep every diffusion within the 15 um latch-up reach of the taps. An array needs room for three metal3 strips (9.4 um), so two fingers alone are refused.

A `sense` entry carries the bus of net `d` or `s` nearest the middle of the fingers out past the strap on side `low` or `high`, `reach` um on metal2. No power current flows in it, so the level above can take a Kelvin connection from its end.

### Returned dict

| key | value |
|---|---|
| cell, bbox, params | as for kawlay::mos |
| pins | d and s (the metal4 plate pieces or the metal5 plate), g (the metal3 rails and straps), and the two ring nets |
| core | {x0 y0 x1 y1} of the fingers and taps, where the plates lie |
| busses, strips | {net from to} of each metal2 bus and metal3 strip, before rotation |
| islands | the metal4 islands |
| senses | {net side rect} of each sense tap |
| contacts | source and drain stripes |

With the defaults (22 fingers of 50 um, two contact columns) the core is 26.9 um by 50 um and the ring brings the cell to 39.9 um by 62.8 um.

## kawlay::switch

A sampling switch with two half-size dummies driven by the inverted phase, which absorb most of the channel charge and clock feedthrough of the switch (Adaptive On/Off Delay-Compensated Active Rectifiers for Wireless Power Transfer Systems, Section III-B). The three devices share one diffusion row: a dummy with source and drain on `a`, the switch between `a` and `b`, and a dummy with source and drain on `b`. The dummies are w/2 high and the switch w, all from the lower edge of the row. The row steps up 0.08 um past each dummy gate, which keeps the dummy's poly end clear of the wider diffusion (poly.4), and the contact column beyond the step covers the whole switch.

The switch gate is contacted above the row on a metal1 bar (`ph`), the two dummy gates below it on one metal1 bar (`phb`). The two source and drain columns of each terminal are joined by a metal2 bar over its dummy. A closed body tap ring surrounds the row, a p-tap for the nfet and an n-tap inside the n-well for the pfet. Its end strips carry metal1 and are the `body` pin. The strips under and over the row carry li only, so the gate bars can leave on metal1.

| parameter | default | range |
|---|---|---|
| kit | sky130A | sky130A |
| device | nfet_g5v0d10v5 | nfet_g5v0d10v5, pfet_g5v0d10v5 |
| w | 8.4 | 0.84 to 28, switch width, a multiple of 0.01 so that each dummy's w/2 is on the grid and at least 0.42 |
| l | 0.5 | 0.5 to 20, gate length of all three devices |
| name, origin, label | | as for kawlay::mos, the origin at the lower left corner of the diffusion |

The width is held to 28 um because the tap strips over and under the row must reach the middle of the switch within the 15 um latch-up distance (LU.2 and LU.3) when l makes the row long. At l = 20 um a switch of 28.5 um fails Magic's check.

For the nfet, `body` is the substrate, so the level above must tie it to its substrate net (gnd).

### Returned dict

| key | value |
|---|---|
| cell, bbox, params | as for kawlay::mos |
| pins | a, b, ph, phb and body, each a list of {x0 y0 x1 y1} rectangles |
| layers | metal layer of each pin |
| length | length of the diffusion row |

Ports are made in the order a, b, ph, phb, body.

| pin | layer | position (from the origin, W = w, L = l) |
|---|---|---|
| a | metal2 | bar x from 0.015 to 0.64 + L, y from 0 to W/2; strip x from 0.38 + L to 0.64 + L, y from 0 to W |
| b | metal2 | bar x from 0.66 + 2L to 1.285 + 3L, y from 0 to W/2; strip x from 0.66 + 2L to 0.92 + 2L, y from 0 to W |
| ph | metal1 | x from 0.65 + L to 0.65 + 2L, y from W + 0.22 to W + 0.45 |
| phb | metal1 | x from 0.285 to 1.015 + 3L, y from -0.45 to -0.22 |
| body | metal1 | strips 0.26 um wide centred at x -0.69 and 1.99 + 3L, y from -0.94 to W + 0.94 |

### Sizes

| quantity | value |
|---|---|
| row length | 1.3 + 3 l |
| cell width | row length + 1.67 (2.33 for the pfet, whose well covers the ring) |
| cell height | w + 2.04 (w + 2.66 for the pfet) |

The nfet switch of 8.4 um by 0.5 um takes 4.47 by 10.44 um.

## kawlay::mim

An array of cap_mim_m3_1 units, nx by ny active units in parallel, with a ring of dummy units of the same size around them. A unit is a mimcap rectangle of w by l (w along x) with its contact 0.2 um inside, a metal4 top plate 0.1 um inside and metal3 0.2 um around it. The active units share one metal3 plate (`bottom`), and every top plate is joined to its neighbours by 1 um metal4 straps (`top`).

Each dummy has both plates on the dummy net, so it holds no charge and extracts as a device from that net to itself. The dummies share a metal3 ring and are strapped on metal4, with a via3 in every gap between them. Both plates of the active block leave the ring through one gap of its bottom row, the lane, where the ring is open on both metals. The bottom plate runs down the lane on a 0.32 um metal3 strip and the top plate on a 1 um metal4 strip over it. The lane is the gap left of the block's column nx / 2 (rounded down), so for a single column it lies left of the block and its metal3 turns in under the first unit.

Metal3 of another net must stay 1.34 um from a cap (capm.11). With the ring every unit therefore sits 3 um from its neighbours, which leaves room for the lane strip between two dummies. Without the ring the gap is 1.2 um. The same rule holds for the level above. Its metal3 must stay 1.14 um outside the cell's bbox, and the wire that meets the bottom lane must keep the lane's width until it is that far out.

| parameter | default | range |
|---|---|---|
| kit | sky130A | sky130A |
| w | 10 | 2 to 30, unit side along x |
| l | 10 | 2 to 30, unit side along y |
| nx | 1 | 1 to 16, active columns |
| ny | 1 | 1 to 16, active rows |
| dummy | 1 | 1 draws the ring of dummy units, 0 none |
| dnet | gnd | net of both plates of every dummy, not top or bottom |
| name, origin, label | | as for kawlay::mos, the origin at the lower left corner of the lower left unit (a dummy when the ring is drawn) |

The unit sides follow the kit's device range of 2 to 30 um. Magic's own minimum (capm.1) is 1 um. By the kit's nominal 2 fF/um2 of area and 0.19 fF/um of edge, one 11 by 11 um unit is 0.25 pF.

### Returned dict

| key | value |
|---|---|
| cell, bbox, params | as for kawlay::mos |
| pins | top, bottom and, with the ring, the dummy net |
| layers | metal layer of each pin |
| pitch | {x y} pitch of the units |
| dummies | number of dummy units, 2 nx + 2 ny + 4 with the ring |

Ports are made in the order top, bottom and the dummy net, which is left out without the ring.

| pin | layer | first rectangle, where the label sits |
|---|---|---|
| top | metal4 | lane strip from the cell's lower edge (y = -0.2) to the strap of the first active row; the unit's top plate without the ring |
| bottom | metal3 | lane strip from the cell's lower edge to the block's plate; the plate without the ring |
| dummy net | metal4 | top plate of the lower left dummy |

The rest of each list holds the top plates and straps, the plate and its turn, and every dummy plate and strap.

### Sizes

| quantity | value |
|---|---|
| pitch | w + 3 by l + 3 (w + 1.2 by l + 1.2 without the ring) |
| cell width | (nx + 2) x (w + 3) - 2.6, or nx x (w + 1.2) - 0.8 without the ring |
| cell height | (ny + 2) x (l + 3) - 2.6, or ny x (l + 1.2) - 0.8 without the ring |

One 10 um unit in its ring takes 36.4 by 36.4 um.

## Netlister

| proc | returns |
|---|---|
| `kawlay::netlist::mos params` | `.subckt NAME d g s b`, one device line and `.ends`; NAME is the `name` parameter or kawlay_mos |
| `kawlay::netlist::device params ?nodes? ?instance?` | the device line alone, nodes d g s b by default |
| `kawlay::netlist::guard params` | an empty subcircuit whose ports are pnet and nnet |
| `kawlay::netlist::res params ?nodes? ?instance?` | the resistor's device line, nodes p n gnd by default |
| `kawlay::netlist::power params` | `.subckt NAME d g s pnet nnet` with one device line of nf x units fingers, its body on s |
| `kawlay::netlist::switch params ?nodes? ?prefix?` | the three device lines, nodes a b ph phb body and instances XM1 to XM3 by default |
| `kawlay::netlist::switch_subckt params` | `.subckt NAME a b ph phb body` with those lines |
| `kawlay::netlist::mim params ?nodes? ?instance?` | the capacitor lines, nodes top bottom and the dummy net by default |
| `kawlay::netlist::mim_subckt params` | `.subckt NAME top bottom DNET` with those lines, DNET left out without the ring |

The device line is `XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=<w> L=<l> m=<nf x nrow>`. Fingers are folded into m because LVS merges parallel fingers.

The switch lines are `XM1 a ph b body MODEL W=<w> L=<l> m=1` for the switch and `XM2 a phb a body MODEL W=<w/2> L=<l> m=1` and `XM3 b phb b body ...` for the dummies, with the prefix in place of XM. Magic extracts a dummy whose source and drain share a net as a device, so both stay in the netlist.

The capacitor lines are `XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=<w> L=<l> m=<nx x ny>` and, with the ring, `XCD1 gnd gnd sky130_fd_pr__cap_mim_m3_1 W=<w> L=<l> m=<2 nx + 2 ny + 4>` on the dummy net. The dummy line is named after the instance with a D before its number (XC12 gives XCD12, XCH gives XCHD). Magic extracts every dummy as a capacitor from the dummy net to itself, and netgen merges parallel units into m, so a netlist without the dummy line does not match.

The resistor line is `XR1 p n gnd sky130_fd_pr__res_xhigh_po_0p35 L=<nseg x l> m=1`, one device for all segments. LVS adds the lengths of resistors in series when their widths agree, so it matches the nseg devices that Magic extracts. A schematic of nseg devices with L = l in series passes as well. The model puts an end resistance in every device (about 590 ohm at w = 0.35), so the single device simulates nseg - 1 of them low, which is 0.5% for three segments of 14.33 um. A testbench that needs them can use the series form.

## Tests

From the repository root:

```sh
tclsh kawlay/tests/all.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc kawlay/tests/draw.tcl
```

The first runs the parameter, geometry and netlist tests and skips the drawing tests. The second runs the drawing tests inside Magic. It writes GDS to build/kawlay/tests/ and fails on any error under the full DRC rules. Both exit non-zero on a failure.
