# Cascode current mirror

The cascode mirror is the primitive that the column's current subtraction is built from. Mirrors A and B (nfet_01v8) copy the pixel and reference currents, and mirror C (pfet_01v8_lvt) turns one copy round. In the column every mirror has an active input: an amplifier drives G so that IN sits at VCM = 0.7 V, and the matched output drain sits near VCM as well.

## Ports

| Port | Description |
|---|---|
| IN | cascode drain of the input leg |
| OUT | cascode drains of the output leg |
| G | gates of the main devices |
| CG | gates of the cascodes |
| VSS or VDD | sources, body, tap strip and guard ring (VSS for NMOS, VDD for PMOS) |

Every port is labelled on metal in the top cell: IN, OUT, G and CG on metal2 buses that run the full width of the cell, and the rail on the ring's metal1.

## Generator

`layout/cascode_mirror.tcl` holds `trevet::cascode_mirror_defaults`, `_check`, `_plan`, `_draw` and `_netlist`, in the style of the PDK's own device generators. The check, the plan and the netlist run in plain tclsh, and the netlist never reads the layout. `layout/trevet.tcl` loads the library: the device table and drawing rules, the argument checks that every generator shares (`layout/arguments.tcl`), the drawing helpers (`layout/draw.tcl`) and the guard ring and tap strip (`layout/guard_ring.tcl`), which share one contact inset with the latch-up check.

| Argument | Meaning | Default | Accepted |
|---|---|---|---|
| device | nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt | nfet_01v8 | |
| w, l | unit width and length of the main devices, in um | 5, 10 | w/2 at least 0.42 and on the 0.005 um grid, w at most 55.67 um less the ring width (latch-up); l from the device minimum to 20, on the grid |
| wc, lc | unit width and length of the cascodes | 5, 1 | as w and l, but wc at most 54.63 um less the ring width (latch-up) |
| nin | units in the input leg | 2 | 1 to 1000, with the whole cell at most 400 um wide |
| ratio | output units over input units, an integer | 1 | 1 to 1000 |
| pattern | cc (common centroid) or id (interdigitated) | cc | cc needs nin or nin x ratio even |
| dummies | dummy fingers at each end of the main row | 1 | 1 to 8 |
| ring | guard ring width, in um | 0.41 | 0.41 to 2.5, on the grid |

The device minimum length is 0.15 um, or 0.35 um for pfet_01v8_lvt. The kit's model bins end at 20.2 um, so a longer gate would draw and pass LVS but never simulate, and the check refuses it. A unit is two fingers of w/2 that share one drain, so a unit is exactly a device of width w and the main row alternates source and drain without breaks. The main row holds the input units (A) and output units (B) in the chosen order, with dummies at both ends whose gates and diffusions sit on the rail. A common-centroid row is a palindrome, so A and B have the same centroid. It needs an even count of A or of B, so 1:1 with one unit each must use `id`.

Each main unit has its own cascode unit on a diffusion island right above it. A tap strip runs between the two rows, contacted along its whole length and joined to the ring at both ends, so no diffusion of a tall row is far from a tap. The main drain reaches the island's two sources on a metal1 link that crosses the strip, because the strip's li fills the gap between the rows. Where a cascode island is wider than its main unit (a short main device), the main row's source and drain regions widen until the islands fit, in steps of 0.01 um so that every region centre stays on the grid. The G and CG poly bars run along the rows with a contact at every unit, and the sources reach the ring on metal1 straps. The ring is p+ to substrate for NMOS and n+ in the n-well for PMOS.

The check refuses, with a message that starts with `trevet:` and names the value, anything that it cannot draw clean:

- an unknown device or parameter, a parameter given twice, or a list that is not name and value pairs;
- a value that is not a plain decimal number (Inf, NaN, hex, an empty string), and whole numbers with a fraction; a leading zero is read as decimal, never as octal;
- a finger or length off the 0.005 um grid, or outside the bounds in the table;
- a common-centroid ratio with both legs odd;
- a cell wider than the table allows, counted over the whole drawing with dummies, dummy islands and ring;
- any diffusion more than 14.9 um from a tap contact, which is Magic's reach for LU.2 and LU.3 (14.915 um) less a margin.

The last bound sets the limits on w and wc in the table. The reach is the larger of two figures: the middle of the main row between the ring's bottom contacts and the strip, (2.05 + w/2 + e) / 2 um, and the middle of the cascode row between the strip and the ring's top contacts, (2.57 + wc/2 + e) / 2 um. Here e is the distance from the ring's inner edge out to the inner edge of its contact row, (r - 0.17) / 2 um for a ring of width r, rounded up to the grid, so a wider ring moves its contacts out. With the default ring w can be 55.26 um and wc 54.22 um, with a 1 um ring 54.67 and 53.63 um, and with a 2.5 um ring 53.17 and 52.13 um. A cell drawn just past either edge, with the check relaxed, fails LU.2 or LU.3 in Magic (probe at 15.33 and 15.37 um). The sweep holds a cell that passes at the main row's edge with the default ring, and one with a 2.5 um ring whose wc of 52.12 um lies a grid step inside the cascode row's edge. A ring is at most 2.5 um wide, because metal1 over 3 um wide brings met1.3a spacing to the dummy straps that join it.

Cell names must be a letter and then up to 63 letters, digits or underscores, which Magic, GDS and SPICE all take whole. The netlist procedure and the build check the name.

`tests/test_layout_generator.py` holds a case just inside and just past every bound, each bad input above, and a drawing run with Magic's commands replaced by stubs, which asserts that every cut of every listed cell and of rings of odd widths keeps its full size on the grid. The drawing helper `trevet::rect` rounds each edge half up with a small offset, so two edges that lie half a grid step off move together. Before, they could round apart and turn a 0.17 um cut into 0.165 um, for which Magic writes no contact.

## Build

`make` draws every cell of `layout/cells.tcl` in one Magic run (`layout/build.tcl`) and writes each netlist with `layout/netlist.tcl`. The build checks every cell before it draws any, deletes a cell's old GDS and .mag before it draws it, and turns any Tcl error into exit 1. A cell whose generator lacks its check, draw or netlist procedure is refused by name (`trevet: cell NAME has no generator 'GEN'`) before the build or the netlist script writes anything. Magic only prints a complaint for an unknown layer or a coordinate that it cannot parse, so `layout/check_log.tcl` reads the log and fails on any line that the build did not print itself. DRC is left to signoff.

A failed run leaves no GDS or .mag behind, including those of cells drawn before the error. The build deletes every cell it has drawn before it exits 1, and the Makefile removes the GDS and .mag of every cell when Magic or the log check fails. Three planted faults guard this, as `make layout` on a patched copy. In `draw_error_after_check` the first cell fails to draw, in `draw_error_in_last_cell` the last cell fails once all the others are written, and in `draw_unknown_layer` Magic only complains in the log. All three are in `tests/faults/`, are [[fault]] entries of `signoff/primitives.toml` and are run again by `tests/test_layout_build.py`, the unknown layer on the two column mirrors alone. A fourth, `gds_write_fails_in_last_cell`, sends the last cell's GDS to a folder that does not exist once its .mag is saved. `tests/test_layout_build.py` runs Magic on the build of a patched copy directly and finds no file of either cell, because the Makefile's own clean-up would hide a build that kept the failed cell's .mag.

The build, the netlist script and `layout/list_cells.tcl` read the cell list from the file that `TREVET_CELLS_FILE` names, when it is set, so the tests draw and netlist a list of their own in the same way.

## Cells

The cells that `make` builds are listed in `layout/cells.tcl`.

| Cell | Device | Unit w/l | Cascode wc/lc | Units in/out | Area (um2) | Use |
|---|---|---|---|---|---|---|
| trevet_mirror_n_col | nfet_01v8_lvt | 10/20 | 20/1 | 2/2 | 4280 | mirrors A and B |
| trevet_mirror_p_col | pfet_01v8_lvt | 25/20 | 25/1 | 2/2 | 6357 | mirror C |
| trevet_mirror_n_small | nfet_01v8 | 1/1 | 8/0.5 | 1/2 | 130 | small size |
| trevet_mirror_n_large | nfet_01v8 | 10/10 | 20/1 | 4/4 | 3911 | large size |
| trevet_mirror_p_small | pfet_01v8 | 2/1 | 8/0.3 | 1/2 | 139 | small size, standard threshold |
| trevet_mirror_p_large | pfet_01v8_lvt | 25/10 | 25/1 | 4/4 | 5810 | large size |

The areas are signoff's, ring included, from `signoff run signoff/primitives.toml`. The tap strip added 0.35 um to each cell's height. The small and large cells prove the generator at the ends of its range in DRC and LVS, and no bench measures them. The small NMOS cell is meant for a few uA, because its 1/1 main device leaves little drain margin at 12.5 uA. The old limit on the cascode length no longer holds it back, but it was not resized.

`layout/sweep.tcl` adds 16 cells of sizes that no product cell uses, which signoff checks in DRC and LVS with the others. They cover the four devices, both patterns, 1 to 3 dummies, odd multiples of 5 nm in l, lc, w/2 and the ring width, every device at its minimum length, a cascode twenty times longer than its main device, rows past 30 um wide with w + wc from 52 to 100 um, a row 399.8 um wide against the 400 um limit, and one cell at each latch-up edge. Every later primitive adds its own sizes to the same file.

## Sizing

The column-size cells take their sizes from `sizing/column.params`, which the column sizing writes (`doc/sizing.md`). The noise sets them. At every edge of the column's temperature bands the mirrors' flicker noise over the read's window must fit the sizing's 3.2 mV, and that needs the longest gate that the kit's models allow, 20 um, and the nfet_01v8_lvt, whose flicker is lower than the nfet_01v8's. How the sizes were chosen is in `doc/studies/sizing/README.md`. Mirrors A and B use 400 um2 of gate a leg at W/L = 1, which keeps the main device's saturation voltage where the earlier 10/10 nfet_01v8 had it, and mirror C 1000 um2 a leg at W/L = 2.5. Mismatch follows with room to spare. The cascodes are wide and short, so that their overdrive is small.

The benches bias CG a fixed step from G: V(CG) = V(G) + 0.14 V for NMOS and V(G) - 0.2 V for PMOS. Both gates move with the threshold, so at a fixed current the drains keep their margins from cold to hot, and a level shifter off the gate line can give the same step in the column. The steps split the headroom between the main device and its cascode at the window's worst end, 0.5 V at OUT for NMOS and 0.9 V for PMOS. At 12.5 uA, `doc/studies/cascode_mirror/margin.sp` (schematic) puts the NMOS cascode 39.6 mV and the main device 50.8 mV above their saturation voltages at ss_hot_high, and 39.2 and 56.4 mV at ff_hot_low (1.62 V, ff, 85 C). `margin_p.sp` puts the PMOS cascode 53.3 mV and the main device 103.6 mV above theirs at ff_hot_low, its worst corner. The input is held at VCM by a stand-in amplifier of gain 1e5 whose output is clamped between the rails.

The margins shrink as the current grows. The main device needs a larger saturation voltage, and G rises with it. The fixed step carries the main drain up as well, so at the window's worst end the cascode is left less drain-source voltage just as its own saturation voltage grows. At the hot band's top current (26.4 uA at 85 C, `doc/sizing.md`) the NMOS cascode and main device, and the PMOS cascode, leave saturation at the window's worst end, and the ratio error there exceeds the specification's 0.2 % (row mirror_ratio_error). In that band the mirrors hold their ratio only with the outputs near VCM, where the column holds them.

## Results

These figures come from `signoff run signoff/primitives.toml` on the extracted layouts, with the output drain swept from 0.5 to 0.9 V at 12.5 uA (`bench/cascode_mirror.sp`) and 30 mismatch samples at tt_nom with the output at VCM (`bench/cascode_mirror_mc.sp`).

| Corner | n_col ratio error (%) | p_col ratio error (%) |
|---|---|---|
| tt_nom | 0.045 | 0.020 |
| ss_cold_low | 0.040 | 0.021 |
| ff_hot_low | 0.066 | 0.055 |
| ss_hot_high | 0.070 | 0.021 |
| ff_cold_high | 0.038 | 0.015 |

At the hot band's top current the mirror_ratio_error row fails at the window's worst end, as the Sizing section explains.

| Mismatch, tt_nom, 30 samples | sigma (%) | Limit (%) |
|---|---|---|
| n_col (row mirror_mismatch) | 0.236 | 0.5 |
| p_col (row mirror_mismatch_p) | 0.131 | 0.5 |

A sigma from 30 samples carries about 13 % of standard error, so the bench also ran over seeds 1 to 200 with `doc/studies/mismatch_seeds.tcl`, on the extracted cells after `signoff extract signoff/primitives.toml trevet_mirror_n_col trevet_mirror_p_col` and on the schematic netlists. The study's output is kept in `doc/studies/cascode_mirror/mismatch_200_extracted.txt` and `mismatch_200_schematic.txt`. The sizing's Pelgrom estimate, from the kit's threshold mismatch and the simulated sensitivity of the ratio, agrees with the schematic figures, and `tests/test_sizing.py` holds it to 15 % of them.

| Cell | Extracted, 200 seeds (%) | Blocks of 30 seeds (%) | Schematic, 200 seeds (%) | Pelgrom estimate (%) |
|---|---|---|---|---|
| n_col | 0.232 | 0.203 to 0.254 | 0.224 | 0.233 |
| p_col | 0.162 | 0.131 to 0.182 | 0.167 | 0.166 |

The earlier cells (nfet_01v8 5/10 and pfet_01v8_lvt 25/10, two units a leg) read 0.297 % and 0.345 % over 300 extracted seeds. They met the mismatch rows but not the noise.

The worst ratio error is at the NMOS output's low end when hot, where the cascode's margin is smallest. `tests/test_mirror_bench.py` compares the bench's figures at tt with a second simulation that reads the cascode currents at the window's ends and for one seeded mismatch sample, and runs the bench's measurement on behavioural stand-ins of known error.
