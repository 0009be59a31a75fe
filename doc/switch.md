# Switch with charge-injection dummies

When a MOS switch opens, its channel charge and the charge through its gate overlap land partly on the node that it was holding. The column has two such switches. The precharge switch pulls X, the bottom of C0, to VDD in phi1 and opens at the start of phi2, and whatever it leaves on X is a constant error at M17 for the whole read. The integrator's reset switch shorts C_int until the reset ends. A dummy on the hold side is a second device with its source and drain both on that node, driven in antiphase: as the main device turns off, the dummy turns on and takes back charge from the node. This follows the thesis's study of M3, M4 and M5 ("Readout Electronics for Microbolometer Infrared Focal Plane Array", section 4.2.2).

The precharge switch is a pfet, because it pulls X to VDD and a pfet there has all of VDD as gate drive. The reset switch sits near VCM = 0.7 V, where an nfet has 0.9 V or more of drive at 1.62 V and a pfet would barely turn on.

## Ports

| Port | Description |
|---|---|
| A | the stiff side (VDD for the precharge switch) |
| B | the hold side (X) |
| G | gate of the main switch |
| GD | gates of the dummies, the complement of G |
| VDD or VSS | body and guard ring: n-well and n+ ring on VDD for a pfet, p+ ring on VSS for an nfet |

A, B, G and GD are labelled on metal2 buses along the row, VDD or VSS on the ring's metal1. GD stays a port when no dummy is drawn, as a metal2 bus that reaches no device, so that a cell listed without dummies keeps the port list of one with them.

## Generator

`layout/switch.tcl` holds `trevet::switch_defaults`, `_check`, `_plan`, `_draw` and `_netlist`.

| Argument | Meaning | Default | Accepted |
|---|---|---|---|
| device | nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt | pfet_01v8 | |
| w, l | total width and length of the main switch, in um | 2, 0.15 | w / fingers at least the device minimum and on the grid, and at most 25.76 um with the default ring, 25.17 um with a 1 um ring and 23.67 um with a 2.5 um ring (latch-up); l from the device minimum to 20, on the grid |
| fingers | gate fingers of the main switch | 2 | 1 to 1000, with the whole cell at most 400 um wide |
| dummy | hold, source, both or none | hold | |
| ratio | each dummy's width over w | 0.5 | over 0 and at most 1; the dummy's fingers at least the device minimum, on the grid and no wider than the main fingers may be |
| ring | guard ring width, in um | 0.41 | 0.41 to 2.5, on the grid |

The main fingers run A g B g A, so every finger has one edge on A and one on B. A dummy has round(ratio x fingers) fingers, at least one, of equal width, with every region on its own side's net, and stands on its own diffusion island in the same row: the source dummy left of the main switch, the hold dummy right of it. At ratio 0.5 with two fingers, the hold dummy is one finger of w/2 with both edges on B, so its overlap on B equals the main switch's. The main gates run down to the G bar and the dummy gates up to the GD bar. Between the row and the G bar lies the A bus, and between the row and the GD bar the B bus. The GD bar keeps 1 um from the B bus. At the first spacing of 0.2 um the extracted wiring from GD to B in the column's cell was 0.33 fF, against 0.05 fF from G to B, which left -240 uV on C0 with a half-size dummy and cut the rejection to 2.3 at ss_cold_low. At 1 um it is 0.15 fF.

Two limits of the table hold for the drawing as a whole. The 400 um of width counts the whole cell: each island takes its fingers x (0.29 + l) + 0.29 um of the row, the islands stand 0.30 um apart, and the ring sits 0.45 um clear of the row on both sides, with 0.18 um of n-well outside it for a pfet. No diffusion may lie more than 14.9 um from a tap contact, which is Magic's reach for LU.2 and LU.3 less a margin, as in the mirror. The switch has no tap strip, so its row is reached from the contact rows of the ring's bottom and top sides alone. Its diffusion starts 1.5 um above the ring's inner edge at the bottom and ends 2.3 um below the inner edge at the top, and the inner edge of a ring's contact row lies e = (r - 0.17) / 2 um outside the ring's inner edge for a ring of width r, rounded up to the grid. The farthest diffusion is then 1.9 + h/2 + e um from a contact, where h is the tallest finger in the row, main or dummy, so h can be at most 26.17 - r um, rounded down to a multiple of 0.01 um, which gives the figures in the table. A wider switch needs more fingers.

`tests/test_switch_generator.py` holds a case just inside and just past every bound, the dummy fingers and widths for each placement, every finger's terminals in the netlist, the port list with and without dummies, and a drawing run with Magic stubbed that traces each gate's nets through the drawn shapes to the port labels. On the same drawing of the column's two switches it measures the gap from the B bus to every shape on GD but the dummy gates, which must be at least 1 um, so a bar moved within a cell of the same height still fails.

## The column's switches

| Cell | Device | w/l (um) | Fingers | Dummy | Ratio | Area (um2) | Use |
|---|---|---|---|---|---|---|---|
| trevet_switch_p_col | pfet_01v8 | 2/0.15 | 2 | hold | 0.425 | 25.6 | C0 precharge |
| trevet_switch_p_bare | pfet_01v8 | 2/0.15 | 2 | none | | 19.4 | reference for the pedestal bench |
| trevet_switch_n_col | nfet_01v8 | 2/0.15 | 2 | hold | 0.5 | 24.5 | integrator reset |

The sizes take the architecture's design point until the ramp sizing writes C0 and the switches to `sizing/column.params`. From 50 mV under VDD the precharge switch brings a 2.06 pF C0 back within 10 uV of VDD in 440 ns at every corner, inside phi1's 500 ns, which the pedestal bench asserts. The reset switch keeps the textbook half-size dummy for now. Its charge lands on C_int as a constant step before the first calibration sample, which the fit removes, and the integrator's issue owns its study.

## Dummy ratio

The dummy-ratio study in `doc/studies/switch/README.md` sweeps the ratio from 0 to 1 on the schematic netlist at every corner and at gate edges of 0.1 to 5 ns. The pedestal falls by about 1600 uV for each unit of ratio and crosses zero near 0.5, the textbook value, because a 0.5 ns edge is fast enough that the channel charge still splits about evenly between A and B. The slower the edge, the more charge goes back to A and the lower the null: 0.5 at 0.1 ns, 0.45 at 5 ns.

The least worst case over the corners and those edges is at 0.475 on the schematic, 53.4 uV. The extracted cell adds the 0.15 fF of GD wiring on B, which acts as a little more dummy and moves the null down by about 0.05. On the extracted cells `signoff sim signoff/primitives.toml switch_pedestal --at tedge=0.1n,0.5n,2n,5n` gave:

| Ratio | Worst pedestal with dummies over corners and edges (uV) | Where | Worst rejection |
|---|---|---|---|
| 0.425 | 55.0 | ss_hot_high, 0.1 ns | 14.2 |
| 0.435 | 60.5 | ff_cold_high, 5 ns | 10.9 |
| 0.45 | 87.0 | ss_hot_high, 5 ns | 8.1 |

So the column uses 0.425, one dummy finger of 0.85 um. With 0.5 ns edges alone, 0.45 would be better (20 uV at worst), and the ratio should be picked again once the column's buffers set the edge. The plan expected a half-size dummy to overcompensate from a stiff source, after a probe that gave +420 uV with it against -200 uV without on 1 pF. This pfet on 2.06 pF does not repeat that on the schematic with fast edges, but it does at 2 and 5 ns, and the extracted cell overcompensates at 0.5 with 0.5 ns edges.

## Bench and row

`bench/switch_pedestal.sp` builds two copies of the precharge: the column's switch and its reference cell without dummies, each from the stiff supply onto the C0 group of its own copy of the column's MiM array (`doc/mim_array.md`), with C0's plate on VDD as in the column. C0 starts 50 mV under VDD, as a ramp leaves it, and must be back within 10 uV of VDD at 440 ns. At 450 ns G rises and GD falls, both in 0.5 ns, and the pedestal is V(X) - V(VDD) 60 ns later less the same at 440 ns. `rejection` is the pedestal without dummies over the pedestal with them, with the latter taken as 1 uV when it is smaller. The bench stops with an error when X does not reach VDD or when the switch without dummies leaves less than 20 uV or more than 50 mV, since holes from the channel and the rising gate must both push X up.

| Corner | Without dummies (uV) | With dummies (uV) | Rejection |
|---|---|---|---|
| tt_nom | 783.8 | 25.5 | 30.7 |
| ss_cold_low | 493.3 | 3.6 | 135.5 |
| ff_hot_low | 881.6 | 37.1 | 23.8 |
| ss_hot_high | 1064.2 | 47.9 | 22.2 |
| ff_cold_high | 744.6 | 18.5 | 40.3 |

These are the row's figures on the extracted cells from `signoff run signoff/primitives.toml` in `make test`, and `signoff sim signoff/primitives.toml switch_pedestal` prints the same. The row `switch_pedestal` needs 2 or more, so the worst corner, ss_hot_high, has a margin of 11 times. With dummies, the pedestal is at most 48 uV, half of the 0.1 mV that the plan allows for the whole systematic constant error at M17 in the hot band, and at most 55 uV over edges of 0.1 to 5 ns.

The planted fault `switch_dummies_removed` lists the column's switch with `dummy none`, so it is drawn exactly as the reference cell, and the bench reads a rejection of 1.0 at every corner.

`tests/test_switch_pedestal_bench.py` runs the bench on stand-in cells. It compares the pedestal without dummies with the charge that the switch puts on C0, integrated through a meter and divided by C0 from an AC run, within 5 %. It also holds a dummy on the wrong side to a rejection under 2, a dummy of twice the size to a negative pedestal, and a broken cell to a failed run.

## Cells

| Cell | Device | w/l (um) | Fingers | Dummy | Ratio | Ring | Area (um2) |
|---|---|---|---|---|---|---|---|
| trevet_switch_p_small | pfet_01v8 | 0.84/0.15 | 2 | hold | 0.5 | 0.41 | 23.1 |
| trevet_switch_n_small | nfet_01v8_lvt | 0.84/0.15 | 1 | both | 0.5 | 0.41 | 27.2 |
| trevet_switch_n_large | nfet_01v8_lvt | 40/0.5 | 8 | both | 0.5 | 1 | 190.7 |
| trevet_switch_p_large | pfet_01v8_lvt | 24/0.35 | 6 | hold | 0.25 | 0.41 | 72.6 |

The areas are signoff's. These four, the three column cells and seven sweep cells in `layout/sweep.tcl` are clean in signoff's DRC and LVS and pass the guard-ring check. The sweep covers one finger with a dummy as wide as the switch, three fingers with source and with both dummies, a cell with no dummy, a dummy taller than the main fingers with a 2.5 um ring, and one finger at the latch-up edge.
