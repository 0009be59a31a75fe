# Unit MiM array

The column keeps C0 and C_int in one array of cap_mim_m3_1 units, all of one size, so that the segments that BAND switches into C_int match each other and the array can later sit over the devices. Each unit is a capm rectangle over a metal3 bottom plate, with its top plate contacted by a mimcc strip to metal4. A ring of dummy units surrounds the live ones, so every live unit sees the same neighbours.

## Ports

| Port | Description |
|---|---|
| one per group, in the order of `groups` | top plates of the group's units, on a metal3 bus right of the array |
| one per plate, in order of first use in `plates` | the metal3 bottom plate under that plate's rows |

In the column's array the ports are C0, S0, S1, S2 and S3 (top plates), then P0 (C0's plate, on VDD in the column) and PI (the common plate of the C_int segments, on the integrator's output).

## Generator

`layout/mim_array.tcl` holds `trevet::mim_array_defaults`, `_check`, `_plan`, `_draw` and `_netlist`.

| Argument | Meaning | Default | Accepted |
|---|---|---|---|
| w, l | capm size of a unit, in um | 10, 10 | 1 to 30, on the grid; l also needs 0.7 um for each metal4 track of a row and one more |
| pattern | rows top first, one character a unit: a group key, or `-` for an inner dummy | `ab` | at least one row; rows of one length, each with a live unit; the whole array at most 400 um wide and 400 um tall |
| groups | key and top-plate port pairs | `a P b N` | keys of one letter or digit, each given once and used in the pattern; names a letter and then up to 31 letters, digits or underscores, which SPICE reads as distinct |
| plates | key and bottom-plate port pairs | every group on plate B | a plate for each group key and for no other key; names as for groups, none of them a group's name in SPICE and no two that differ in case alone; one plate a row, a plate's rows together |
| dummies | width of the dummy ring, in units | 1 | 1 or 2 |

Units stand at a pitch of w + 0.84 um in x (capm.2a). In y the pitch is l + 0.84 um inside a plate. Across a plate boundary it is l + 1.48 um, because a capm must keep 1.34 um from metal3 that is not its own plate (capm.11), and that plate's metal3 reaches 0.14 um past its own capm (capm.3).

Over each row runs one metal4 track a group present in that row, 0.4 um wide, across every unit of the row and out to the right. A unit has its mimcc strip only under its own group's track, and every unit of a row is crossed by the same tracks. Right of the array a metal3 bus a group, 1.34 um clear of the last capm, joins that group's tracks through via3. The lowest slot of every row holds the dummies' ties: a dummy's mimcc strip sits there, under metal4 that reaches a via3 on the plate in the gap beside it, so a dummy's top is shorted to its own row's plate. The top dummy rows take the plate and the track slots of the first pattern row, the bottom ones those of the last. Nothing below metal3 is drawn.

The 400 um limits count the whole drawing. Its width runs from the dummies' metal4 on the left to the last group's bus on the right, c (w + 0.84) + 0.82 + 0.8 g um for c columns, dummies included, and g groups. Its height is that of the rows and the gaps between them, with 0.14 um of metal3 plate above and below. At w = l = 30 um an array holds 12 units each way, dummies included, and 13 columns of two groups allow w up to 29.74 um.

The netlist holds one cap_mim_m3_1 a unit, top plate first. Dummies appear with both ends on their plate, which LVS drops on both sides.

`tests/test_mim_array_generator.py` holds a case just inside and just past each bound, every garbled pattern and naming case that the check refuses, the netlist's units a group and dummies at each size, and a drawing run with Magic stubbed that asserts one capm size, the gaps inside and across plates, each mimcc under its own group's track, the dummies' ties, and nothing drawn below metal3.

## The column's array

| Group | Units | Plate | Use |
|---|---|---|---|
| C0 | 10 | P0 | C0, from X to VDD |
| S0 | 9 | PI | C_int in every band |
| S1 | 3 | PI | added from the cool band |
| S2 | 8 | PI | added from the room band |
| S3 | 9 | PI | added in the hot band |

The C_int segments add up to the band table's 9, 12, 20 and 29 units (`doc/sizing.md`). C0 takes 10 units, 2.06 pF, on a row of its own, until the ramp sizing sets it. The segments fill three rows of ten with one inner dummy:

```
zzzzzzzzzz     z  C0
cadcdcadad     a  S0
aba-cbdabc     b  S1
dcdadacdca     c  S2, d  S3
```

Each segment's centroid lies within 0.17 units of the array's centre. A track runs the whole row, whatever the number of its group's units in that row, so a segment's wiring grows with the number of rows it occupies, not with its units. The first pattern spread S1's three units over three rows, and S1 then read 4.91 % above the mean unit (signoff sim of `mim_array` at tt_nom on that cell). With S1 in one row, every segment occupies rows in proportion to its units, and the worst segment reads 0.32 %.

Magic's extraction has no coupling from metal4 to the MiM's top plate. It books a track that crosses another group's unit as coupling to the metal3 plate below, so the extracted wiring from a top plate to PI (about 55 to 62 fF a segment) is an upper bound, and in silicon part of it lands on the other segments' top plates.

## Bench and row

`bench/mim_array.sp` drives each plate with 1 V of AC in its own copy of the array and holds every top plate at ground through a meter, so each meter reads the capacitance from its group's top plate to the driven plate alone. It prints each group's capacitance, each band's C_int and `ratio_error_pct`, the largest |C_i / (n_i C_unit) - 1| over the four segments, where C_unit is the mean unit of all 29.

| Corner | C0 (pF) | C_int cold (pF) | cool | room | hot | Ratio error (%) |
|---|---|---|---|---|---|---|
| tt_nom | 2.0854 | 1.9175 | 2.5541 | 4.2598 | 6.1741 | 0.324 |
| ss_cold_low, ff_cold_high (MiM high) | 2.3655 | 2.1696 | 2.8903 | 4.8201 | 6.9866 | 0.287 |
| ff_hot_low, ss_hot_high (MiM low) | 1.8245 | 1.6828 | 2.2412 | 3.7382 | 5.4177 | 0.370 |

These figures are the extracted cell's, from `signoff run signoff/primitives.toml` in `make test` for the ratio error and from `signoff sim signoff/primitives.toml mim_array` for the capacitances. The kit's model gives a unit of w x l um the capacitance 2 fF/um2 x (w + 0.15)(l + 0.15) at typical, which is an area term of 2 fF/um2 and a perimeter term of 0.15 fF/um. For C0 that is 10 x 2 x 10.15^2 = 2.0605 pF, and the extracted 2.0854 pF holds 24.9 fF of wiring to P0 besides. `tests/test_mim_array_bench.py` runs the bench on the schematic netlist and holds every group to the same hand figure within 0.5 % at typical, high and low MiM.

The row `mim_ratio_error` in `signoff/primitives.toml` limits the figure to 1 %. A segment whose unit is off moves its band's C_int and responsivity by as much. The sizing keeps each band's lower edge 15 % over the specification's responsivity with the MiM at its high corner, for everything that it does not model, and the array may take 1 % of that. The same 1 % bounds the gain step at a band change against the nominal C_int ratio.

The planted fault `mim_spacing_cut` draws the second unit of the first drawn row 0.1 um to the left, 0.74 um from its neighbour, and signoff's `drc` must fail on it.

## Cells

| Cell | Unit w x l (um) | Pattern | Dummy ring | Area (um2) | Use |
|---|---|---|---|---|---|
| trevet_mim_col | 10 x 10 | 4 rows of 10, two plates | 1 | 8785 | C0 and C_int |
| trevet_mim_small | 5 x 5 | `ab` | 1 | 437 | small size |
| trevet_mim_large | 20 x 20 | `abba baab abba baab` | 2 | 28104 | large size |

The areas are signoff's. All three and eight sweep cells in `layout/sweep.tcl` are clean in signoff's DRC (KLayout and Magic) and LVS. The sweep covers a single 1 x 1.4 um unit, inner dummies, three plates with a two-unit ring at odd multiples of 5 nm, the largest 30 um unit, l at the track minimum, one-row plates and digit keys.
