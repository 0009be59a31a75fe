# Cascode current mirror

The cascode mirror is the primitive that the column's current subtraction is built from. Mirrors A and B (nfet_01v8) copy the pixel and reference currents, and mirror C (pfet_01v8_lvt) turns one copy round. In the column every mirror has an active input: an amplifier drives G so that IN sits at VCM = 0.7 V, and the matched output drain sits near VCM as well.

## Ports

| Port | Description |
|---|---|
| IN | cascode drain of the input leg |
| OUT | cascode drains of the output leg |
| G | gates of the main devices |
| CG | gates of the cascodes |
| VSS or VDD | sources, body and guard ring (VSS for NMOS, VDD for PMOS) |

Every port is labelled on metal in the top cell: IN, OUT, G and CG on metal2 buses that run the full width of the cell, and the rail on the ring's metal1.

## Generator

`layout/trevet.tcl` holds the procedures `trevet::cascode_mirror_defaults`, `_check`, `_draw` and `_netlist`, in the style of the PDK's own device generators. The check and netlist procedures run in plain tclsh, and the netlist never reads the layout.

| Argument | Meaning | Default |
|---|---|---|
| device | nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt | nfet_01v8 |
| w, l | unit width and length of the main devices, in um | 5, 10 |
| nin | units in the input leg | 2 |
| ratio | output units over input units, an integer | 1 |
| wc, lc | unit width and length of the cascodes | 5, 1 |
| pattern | cc (common centroid) or id (interdigitated) | cc |
| dummies | dummy fingers at each end of the main row | 1 |

A unit is two fingers of w/2 that share one drain, so a unit is exactly a device of width w and the main row alternates source and drain without breaks. The main row holds the input units (A) and output units (B) in the chosen order, with dummies at both ends whose gates and diffusions sit on the rail. A common-centroid row is a palindrome, so A and B have the same centroid. It needs an even count of A or of B, so 1:1 with one unit each must use `id`.

Each main unit has its own cascode unit on a diffusion island right above it, joined to the main drain by li. The cascode islands are flanked by a dummy island at each end. The G and CG poly bars run along the rows with a contact at every unit, and the sources reach the ring on metal1 straps. The ring is p+ to substrate for NMOS and n+ in the n-well for PMOS, drawn by `trevet::guard_ring_draw`, which later primitives share.

The check stops the build with a message, and writes nothing, for an unknown device or parameter, a finger under the device's minimum width or a length under its minimum, a size off the 0.005 um grid, a cascode too long to fit over its main unit (lc at most l - 0.295 um), a common-centroid ratio with both legs odd, and a row longer than 400 um. `tests/test_layout_generator.py` holds a failing case for each of these, and a passing case just inside every size limit.

## Cells

The cells that `make` builds are listed in `layout/cells.tcl`.

| Cell | Device | Unit w/l | Units in/out | Use |
|---|---|---|---|---|
| Cell | Device | Unit w/l | Cascode wc/lc | Units in/out | Area (um2) | Use |
|---|---|---|---|---|---|---|
| trevet_mirror_n_col | nfet_01v8 | 5/10 | 20/1 | 2/2 | 1894 | mirrors A and B |
| trevet_mirror_p_col | pfet_01v8_lvt | 25/7 | 25/1 | 2/2 | 2305 | mirror C |
| trevet_mirror_n_small | nfet_01v8 | 1/1 | 8/0.5 | 1/2 | 126 | small size |
| trevet_mirror_n_large | nfet_01v8 | 10/10 | 20/1 | 4/4 | 3845 | large size |
| trevet_mirror_p_small | pfet_01v8 | 2/1 | 8/0.3 | 1/2 | 135 | small size, standard threshold |
| trevet_mirror_p_large | pfet_01v8_lvt | 25/10 | 25/1 | 4/4 | 5744 | large size |

The areas are signoff's, ring included. The small and large cells prove the generator at the ends of its range in DRC and LVS, and no bench measures them. Note that the small NMOS cell cannot hold 0.2 % at 12.5 uA, because its 1/1 main device leaves too little drain margin under a cascode of at most 0.705 um, and it is meant for a few uA.

## Sizing

The main devices follow the plan's mismatch budget (100 um2 of nfet gate and 350 um2 of pfet gate per leg). The cascodes are wide and short, so that their overdrive is small and the NMOS output can go down to 0.5 V with the main device still saturated. With wc 5, `bench/cascode_mirror.sp` on the schematic netlist at ss_hot_high gave 0.234 % for n_col, so wc is 20 (0.068 % in the same run). Mismatch comes from the main devices, and the cascode size hardly moves it.

The benches bias CG a fixed step from G: V(CG) = V(G) + 0.18 V for NMOS and V(G) - 0.3 V for PMOS. Both gates move with the threshold, so the main drain keeps its margin from cold to hot, and a level shifter off the gate line can give the same step in the column. The input is held at VCM by a stand-in amplifier of gain 1e5 whose output is clamped between the rails.

## Results

These figures come from `signoff run signoff/primitives.toml` on the extracted layouts, with the output drain swept from 0.5 to 0.9 V at 12.5 uA (`bench/cascode_mirror.sp`) and 30 mismatch samples at tt_nom with the output at VCM (`bench/cascode_mirror_mc.sp`).

| Corner | n_col ratio error (%) | p_col ratio error (%) |
|---|---|---|
| tt_nom | 0.027 | 0.014 |
| ss_cold_low | 0.015 | 0.015 |
| ff_hot_low | 0.060 | 0.022 |
| ss_hot_high | 0.068 | 0.014 |
| ff_cold_high | 0.016 | 0.011 |

| Mismatch, tt_nom, 30 samples | sigma (%) | Limit (%) |
|---|---|---|
| n_col (row mirror_mismatch) | 0.248 | 0.5 |
| p_col (row mirror_mismatch_p) | 0.364 | 0.5 |

The worst ratio error is at the NMOS output's low end when hot. There `doc/studies/cascode_mirror/margin.sp` (schematic, OUT at 0.5 V) puts the output cascode only 13 mV above its saturation voltage at ss_hot_high and 21 mV at ff_hot_low (1.62 V, ff, 85 C), with the main device 61 to 62 mV above its own. `tests/test_mirror_bench.py` compares the bench's figures at tt with a second simulation that reads the cascode currents at the window's ends and for one seeded mismatch sample, and runs the bench's measurement on behavioural stand-ins of known error.
