# Drawn core

`tetlo_core.tcl` draws `tetlo_core` in Magic from the kit's device generators and wires it
with explicit rectangles and via stacks. `make layout` runs it and writes
`build/layout/tetlo_core.gds` and `.mag`, and `make png` draws `doc/tetlo_core.png` from that
GDS. The device sizes are the variables at the head of the script and must follow
`netlist/tetlo_ccnf_half.spice`, `tetlo_core.spice` and `tetlo_tune.spice`. Every position
below them is computed from the generated cells, so a re-size is an edit of those lines
followed by `signoff run signoff/tetlo_core.toml --only drawn`.

## Floorplan

The block is mirrored about the vertical axis between the two tank nodes, half p on the left
and half n on the right.

| Region | Contents |
|---|---|
| bottom centre | switching devices M1 (each half as two parts, placed p n n p), with the feedback devices M3 above them in the same order |
| beside the rows | m3 channels for `g`, `s` and `t` of each half, then the sampling resistor Rr as two series legs and the tail resistor Rt below them |
| above each channel | a column of MIM capacitors under the tank trunk: C2, Cf, Cx, the fixed trim when its size is not 0, bank, coupling |
| inside each column | Rd, the `gl` channel and the MOS capacitor of the same half, from the column towards the axis |
| top | the varactors, each drawn as stacked parts whose vtune tracks meet on the axis |
| axis | band inverter at the bottom, bank switch at the bank level |
| outer edges | res_high_po bias resistors and gate loads, and the vss and vdd_en verticals |

The varactor-gate and plate bias resistors hang from the height of the coupling and bank
capacitors, whose taps reach them on one metal2 line, and their long metal1 runs down to
the vss, vdd_en and band_b lines. The gate loads stand on those lines instead, because
their lower end is `gl`, whose line runs under the column to the `gl` channel.

The `gl` channel runs from the drain track of the feedback row up beside the column, and it
can fall inside the width of that row, so the drain track spans the whole row. Rd stands in
the metal3 clearance between the column and the channel, with its upper end on the channel
and its lower end on the `g` line, which runs out to the `g` channel. The MOS capacitor
stands on the vss line next to the channel, its gate strapped over the top to the channel
and its strips and ring taken down to the vss line on the axis side. Every finger of the
MOS capacitor is drawn as a part in its own ring, side by side, because with a 20 um gate a
shared strip lies more than 15 um from a tap (latch-up rule LU.2). For the same reason the
script stops on an M1 or M3 finger wider than 29 um. The columns move away from the axis
when the MOS capacitor needs more width than the rows give, and Cx moves up when the MOS
capacitor or Rd reaches past the lower Cx crossing.

The Cx in the left column belongs to half n (top plate on `tank_p`, bottom plate on `g_n`)
and its mirror to half p. The two gate lines cross the axis at different heights, so only
the `g` nets, not the tank nodes, differ from a mirror image.

## Layers

| Layer | Use |
|---|---|
| metal1 | device terminals, gate bars, resistor columns, vss rail and outer verticals |
| metal2 | horizontal tracks over the transistor rows, every horizontal connection, and the vss drops of the MOS capacitor |
| metal3 | vertical channels, MIM bottom plates |
| metal4 | MIM top plates and their taps |
| metal5 | tank trunks, 3 um wide, over the capacitor columns |

The kit's MIM generator always draws a metal4 strip for the bottom plate on the cell's right
side, so a top-plate tap never leaves on that side. Metal3 of another net keeps 1.34 um from
a MIM, and Rd, which has no metal3, is placed in that clearance.

## Labels

Every port of `tetlo_core` is labelled in the top cell. The nets in
`netlist/tetlo_core_probes.txt` are labelled with the same names on their channels and lines, so the
benches reach `xdut.xcore.s_p` and the others on the extracted netlist. A name in that list with no
place in the layout stops the script.

| Net | Layer | Place |
|---|---|---|
| tank_p, tank_n | metal5 | trunk, below the capacitor columns |
| vss | metal1 | outer left vertical |
| vdd_en | metal1 | second left vertical |
| vtune | metal2 | varactor track at the axis |
| band | metal2 | switch gate track |
| vdd | metal1 | a pad at the top left; the core draws no current from it |
| s, g, gl, t, var | metal3 | the channels of their half |
| plate | metal2 | the line from the bank capacitor to its bias resistors |

## Checks

`signoff extract signoff/tetlo_core.toml tetlo_core` runs the LVS match alone.
`signoff run signoff/tetlo_core.toml --only drawn` adds Magic and KLayout DRC and the
capacitance extraction. The planted fault `tests/faults/cx_uncrossed_layout.patch` wires each
Cx back to its own half's gate and must fail LVS.
