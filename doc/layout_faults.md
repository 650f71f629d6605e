# Layout faults outside the geometry check

The MOS primitives and the resistor strings tie their bodies through tap rings. A pfet cell or a p+ string sits in an n-well under an n-tap ring, and a p-tap ring closes around every such cell. Each ring is contacted to local interconnect and first metal all round. A string joins its units head to head on first metal. The geometry check proves the matching geometry and that each ring's tap, local interconnect and first metal are closed frames. It claims nothing about the well under a ring, about how many contacts a ring has, or about whether a string conducts. We planted four faults in that space to learn which of them DRC and LVS catch.

## Method

Each fault is a deliberate test bug in `tests/faults`, applied to a copy of the generator in a scratch folder under `build/`. None of them is a `[[fault]]` entry of signoff.

- `layout_well_pulled_in` moves the bottom edge of a filled n-well up to the middle of the n-tap ring's bottom side, so that the lower half of that side's tap lies outside the well.
- `layout_well_slot` cuts a slot 0.5 um wide through the filled n-well under the middle of the ring's bottom side, from the well's outer edge to the ring's inner edge.
- `layout_ring_contacts_removed` leaves out the contacts and mcons of a ring's bottom side within 5 um of its middle, about 10 um of bare side.
- `layout_string_head_open` leaves out the mcons of the top head of a string's first unit, so that the unit's top end no longer reaches the strap to the next unit.

For each fault we copied `tcl`, `cells` and `tools` into the scratch folder, applied the patch, wrote a sweep of the fault's cells in the form of `cells/sweep.tcl` and a configuration of six lines as README's "A cell of one's own" shows, and ran these commands.

```
patch -p1 --directory $FOLDER --input tests/faults/$FAULT.patch
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
export GLACIALTICK_SWEEP=$FOLDER/sweep.tcl GLACIALTICK_CELLS=$FOLDER/cells GLACIALTICK_GEOMETRY=$FOLDER/geometry
(cd $FOLDER && $MAGIC cells/build.tcl < /dev/null)
(cd $FOLDER && $MAGIC tools/geometry_extract.tcl < /dev/null)
tclsh tools/geometry.tcl --sweep $FOLDER/sweep.tcl $FOLDER/geometry
signoff run $FOLDER/$CONFIG.toml --only drc,lvs -v
```

The same commands without the patch on the four cells gave `geometry: 4 cells clean` and passed DRC and LVS, so every miss below comes from its fault. signoff's DRC runs the kit's KLayout deck and Magic's full rules, and the table names the deck that reported each rule.

## Results

| Fault | Cell | DRC | LVS | Geometry check | Caught |
|---|---|---|---|---|---|
| well pulled in | gt_ring_n_8x6 | fails in Magic on diff/tap.10, licon.1 and nwell.1, KLayout reports nothing | passes | clean | yes, by DRC in Magic alone |
| well pulled in | gt_mirror_lvt_w10l2_1to4 | fails in Magic on diff/tap.10 and licon.1, KLayout reports nothing | passes | clean | yes, by DRC in Magic alone |
| well slot | gt_ring_n_8x6 | fails in Magic on diff/tap.10, nwell.2a, nwell.1 and hvi.5, and in KLayout on nwell.2a | passes | clean | yes, by DRC |
| well slot | gt_mirror_lvt_w10l2_1to4 | fails in Magic on diff/tap.10 and nwell.2a, and in KLayout on nwell.2a | passes | clean | yes, by DRC |
| ring contacts removed | gt_mirror_n_w2l2_1to4 | passes | passes | clean | no, caught by none |
| string head open | gt_string_x_w069l10_2x2 | passes | fails with 6 nets in the layout against 4, two of them holding one res_xhigh_po end each | clean | yes, by LVS |

## Findings

- The ring with 10 um of bare side passes every check. Its tap, local interconnect and first metal stay continuous, so the extracted netlist is the schematic's, and no rule of either deck asks for contacts along a tap. Only a review of the layout finds it.
- A well edge pulled in under the n-tap is caught only by Magic's rules. The KLayout deck reports no item on it, so a flow that ran that deck alone would pass it.
- LVS passes both well faults, because the n-tap that remains inside the well still joins the well to B.
- The open string is an LVS failure and nothing else. The geometry check passes it, since each unit still has its two ends on two nets and the group still reads dummy, units, dummy.
