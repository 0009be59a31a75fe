# Common-centroid nfet pair

The pair is the input stage of the column's amplifiers. Their inputs sit at VCM = 0.7 V, so the column uses the nfet_01v8_lvt variant, laid out as a 2-D cross of two rows inside a double guard ring, after the thesis's preamplifier ("Readout Electronics for Microbolometer Infrared Focal Plane Array", section 4.3.2). Amplifiers A and B are not auto-zeroed, and their offset reaches the mirrors' currents over VDET - VCM = 1.25 V, so the pair is sized for about 1 mV of offset sigma against the specification's 2 mV.

## Ports

| Port | Description |
|---|---|
| GA, GB | gates of sides A and B |
| DA, DB | drains of sides A and B |
| S | common source, and both ends of every dummy |
| VSS | body, p+ ring, tap strip and the dummies' gates |
| VDD | outer n-well ring, only with the double ring |

GA, GB, DA, DB and S are labelled on metal2 buses along the first row, VSS and VDD on the metal1 of their rings' bottom sides.

## Generator

`layout/pair.tcl` holds `trevet::pair_defaults`, `_check`, `_pattern`, `_plan`, `_draw` and `_netlist`, in the same family as the mirror, with the shared checks, drawing helpers and guard ring of `layout/trevet.tcl`.

| Argument | Meaning | Default | Accepted |
|---|---|---|---|
| device | nfet_01v8 or nfet_01v8_lvt | nfet_01v8_lvt | |
| w, l | unit width and length, in um | 4, 2 | w/2 at least 0.42 and on the 0.005 um grid, and w at most 49.88 um with the default ring, 48.70 um (abba) or 49.29 um (cross) with a 1 um ring, and 45.70 or 47.79 um with a 2.5 um ring (latch-up); l from 0.15 to 20, where the kit's model bins end, on the grid |
| units | units a side | 2 | an even number, 2 to 1000, with the whole cell at most 400 um wide |
| pattern | abba (one row) or cross (two rows) | abba | |
| dummies | dummy fingers at each end of every row | 1 | 1 to 8 |
| guard | psub (p+ ring) or double (p+ ring inside an n-well ring) | psub | |
| ring | width of each ring, in um | 0.41 | 0.41 to 2.5, on the grid |

A unit is two fingers of w/2 sharing one drain, as in the mirror, so each side is `units` devices of width w. With `abba` one row holds ABBA repeated. With `cross` the first row holds the first `units` letters of ABBA repeated and the second row the same with A and B swapped, so two units a side give the cross-coupled quad:

| units | abba | cross |
|---|---|---|
| 2 | ABBA | AB over BA |
| 4 | ABBAABBA | ABBA over BAAB |
| 6 | ABBAABBAABBA | ABBAAB over BAABBA |

Every source region is S, so the row never breaks. The dummies at each row end have their gates on VSS and both their regions on S, so they carry no current and add no leakage path from the tail to the rail.

The gates of side A run down to the GA poly bar and those of side B up to the GB bar. Between the row and the GA bar lie the DA and S metal2 buses, and between the row and the GB bar the S and DB buses, so each side's gates cross its own drain bus and the source bus and nothing else. In the column pair as extracted by `signoff extract signoff/primitives.toml trevet_pair_col`, the gate-to-drain capacitance is 8.95 fF on side A and 8.94 fF on side B, and the gate-to-VSS capacitance 10.6 and 11.9 fF. Both bars are contacted under the interior source regions, whose straps only go up and down to the S buses. The dummies' gates reach a shared poly pad under each row end and go on to the ring or the tap strip in li. In a cross the two rows are the same drawing stacked over a tap strip, which also ties the second row's dummies, and five metal1 lines right of the rows join their GA, DA, S, DB and GB buses.

The check refuses, with a message that starts with `trevet:` and names the value, a pfet, an odd or single unit count, a value off the grid or outside the table, a drawing wider than the table allows, counted with dummies, joins and rings, and any diffusion more than 14.9 um from a tap contact. A row's diffusion starts 2.6 um above the ring's inner edge, or above the tap strip for the upper row of a cross, and ends 2.02 um below the next one. Let e be the distance from the ring's inner edge out to the inner edge of its contact row, (r - 0.17) / 2 um for a ring of width r, rounded up to the grid. An abba row lies between the ring's bottom and top contacts, so its reach is 2.31 + w/4 + e um. Each row of a cross has the ring's contacts on one side and the strip's on the other, so its reach is 2.37 + w/4 + e/2 um. Both are 2.43 + w/4 um with the default ring, and a wider ring costs an abba row twice as much w as a cross, which gives the limits in the table.

`tests/test_pair_generator.py` holds a case just inside and just past every bound, a hand calculation of the width and the reach, the patterns and their centroids for 2 to 16 units in both layouts, the netlist's devices and ports, and a drawing run with Magic stubbed that asserts whole cuts, 0.05 um of poly around every poly contact, and one gate rectangle of l by w/2 for each device of the netlist.

## Cells

| Cell | Device | Unit w/l | Units a side | Pattern | Ring | Area (um2) | Use |
|---|---|---|---|---|---|---|---|
| trevet_pair_col | nfet_01v8_lvt | 8/2 | 4 | cross | double | 589 | the column's amplifiers |
| trevet_pair_n | nfet_01v8 | 4/1 | 2 | abba | psub | 117 | standard threshold |
| trevet_pair_small | nfet_01v8_lvt | 0.84/0.15 | 2 | abba | psub | 41 | small size |
| trevet_pair_large | nfet_01v8_lvt | 10/4 | 8 | cross | double | 2057 | large size |

The areas are signoff's, with the implant past the rings. All four, and seven sweep cells in `layout/sweep.tcl`, are clean in signoff's DRC (KLayout and Magic) and LVS. The sweep covers both devices and layouts, the minimum finger with three dummies, odd multiples of 5 nm in w/2, l and the ring, the widest unit at the latch-up edge in both layouts, eight dummies with a 2.5 um ring, and a row 399.98 um wide. The sweep found that the pads of several short dummies came too close and that the shared pad then left too little poly around its outer contacts (licon.8), and the pad now reaches past the outer fingers.

## Sizing

The kit models threshold mismatch only: the nfet_01v8_lvt adds 5.456 mV um / sqrt(W L) (`sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt`) to each instance's threshold, and the netlist draws each finger separately. One finger of 4/2 gives 1.93 mV, a side of eight fingers 0.68 mV, and the pair sqrt(2) times that, 0.96 mV. The 2 um length keeps the fingers long enough for the cross to stay compact at 64 um2 of gate a side.

With a 3 uA tail (1.5 uA a side) at VCM the pair runs in moderate inversion on the weak side. `doc/studies/pair/operating_point.sp` (ngspice on the schematic cell, from its own folder after `make`, with the corner set in its `.lib`, `.temp` and `vdd` lines) gives:

| Corner | V(S) (V) | gm/Id (1/V) | Vth (V) | gm/gds |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.246 | 24.6 | 0.510 | 110 |
| ss, -40 C, 1.62 V | 0.182 | 28.1 | 0.574 | 101 |
| ff, 85 C, 1.98 V | 0.301 | 21.8 | 0.452 | 114 |

At ss -40 C the source node leaves room for a simple tail device but not for a cascoded one, which needs 0.25 to 0.3 V, and no sensible pair size changes that, so the amplifiers need a simple tail.

## Bench

`bench/pair_mc.sp` holds both drains at VDD - 0.7 V, feeds a 3 uA tail and closes a loop of 1e9 V/A around the pair that moves the differential input until the drain currents are equal. It prints `offset_mv` = V(GA) - V(GB) at balance, the extra gate voltage side A needs, which is Vth(A) - Vth(B) for a threshold mismatch. It fails with an `Error:` line when there is no operating point, when the pair does not carry the whole tail, or when the balance misses by more than 10 ppm of the tail.

`tests/test_pair_bench.py` runs the bench on stand-ins: matched pairs read 0, an offset of 1 and 2.5 mV planted in series with GA or with GB reads back with its sign, one seeded sample of kit devices matches a separate sweep of the input with the loop cut (1.0296 against 1.0296 mV), and a missing, renamed or broken cell fails without a figure.

## Results

`signoff run signoff/primitives.toml`, row pair_offset, on the extracted cell at tt_nom over its 30 fixed seeds: 0.762 mV against the limit of 2.0 mV.

A sigma from 30 samples carries about 13 % of standard error, so `doc/studies/mismatch_seeds.tcl -bench pair_mc` ran the same bench over seeds 1 to 200.

| Netlist | Seeds 1 to 30 (mV) | Seeds 1 to 200 (mV) | Mean (mV) | Blocks of 30 seeds (mV) |
|---|---|---|---|---|
| schematic, `build/spice/trevet_pair_col.spice` | 0.885 | 0.960 | -0.147 | 0.844 to 1.066 |
| extracted, `signoff extract signoff/primitives.toml trevet_pair_col` | 0.762 | 1.020 | 0.033 | 0.762 to 1.194 |

The extracted run's seeds 1 to 30 repeat signoff's figure to every digit. The 200-seed figures agree with the hand estimate of 0.96 mV within their standard error of about 5 %, and even the worst block of 30 seeds stays at 60 % of the limit. The extracted netlist lists its devices in another order than the schematic, so each seed draws differently, and the 30-seed figures differ by more than the 200-seed ones.
