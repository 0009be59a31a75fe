# Dummy ratio of the C0 precharge switch

The precharge switch is a pfet_01v8 of 2/0.15 um, drawn as two fingers of 1 um, that pulls X to VDD during phi1. C0, the C0 group of the column's MiM array (10 units of cap_mim_m3_1 of 10 x 10 um, 2.06 pF at tt), sits between X and VDD. When G rises at the end of phi1, the holes of the channel and the charge through the gate overlap push X up, and whatever lands on X stays there for the whole read as a constant error at M17. A dummy on the hold side is a pfet with its source and drain both on X and its gate (GD) driven in antiphase. It turns on as the main switch turns off and takes charge back from X. With the channel charge split evenly between the two sides, a dummy of half the main width cancels the pedestal. From a stiff source the split can lean towards the source, and then a half-size dummy overcompensates. A dummy on the source side sits between two VDD nets and cannot act on X at all. The study follows the dummy-size study of M3, M4 and M5 in "Readout Electronics for Microbolometer Infrared Focal Plane Array" (section 4.2.2) and plots the pedestal against the dummy ratio, each dummy's width over the main switch's width.

The study runs on the schematic netlist, not on the extracted layout. Signoff's switch_pedestal bench measures the extracted cells.

## Bench

`dummy_ratio.py` writes the switch the way `layout/switch.tcl` writes it (`XM1 VDD G X VDD`, `XM2 X G VDD VDD`, every dummy finger `X GD X VDD` on the hold side or `VDD GD VDD VDD` on the source side). A dummy of ratio r has 2r fingers rounded half up, at least one, of 2r divided by that count in um. Each switch charges its own C0 from an ideal VDD, and every switch of a corner runs in one ngspice deck.

| Item | Value |
|---|---|
| Main switch | pfet_01v8, W = 2 um as two fingers of 1 um, L = 0.15 um, body on VDD |
| C0 | `XC X VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=10` |
| G | 0 to VDD at 20 ns |
| GD | VDD to 0 at 20 ns, in exact antiphase |
| Gate edges | 0.1, 0.5, 2 and 5 ns (0.5 ns unless stated) |
| Pedestal | V(X) - V(VDD) at 80 ns less the same at 15 ns |
| Ratios | 0 to 1 in eighths, and 0.4375 to 0.5 in steps of 0.0125, with 0.5625 |

The pedestal is read from the difference vector `v(x) - v(vdd)`, because a measure of a node near 1.8 V keeps only 1 uV of resolution. The run stops when X is more than 10 uV from VDD at 15 ns with the switch closed.

At 0.125 one dummy finger would be 0.25 um, under the pfet's 0.42 um minimum. That point runs a main switch of 4 um as four fingers with one dummy finger of 0.5 um, on C0 of 20 units. The pedestal goes with the switch's charge over C0, so doubling both keeps it. At tt the doubled bench gives 793.5 uV without a dummy and -7.9 uV at 0.5, the same as the column size. At 0.25 it reads 392.6 uV against 387.2 uV, since there the dummy becomes one finger of 1 um instead of 0.5 um.

The corners are signoff's primitives corners. Each takes its process section from the kit's `sky130.lib.spice` and then, for a MiM corner other than nominal, an `.include` of `continuous/parameters_cap_high.spice` or `parameters_cap_low.spice`, whose `sw_cap_mim_ca` and `sw_cap_mim_dw` replace the section's nominal ones. The script measures C0 in every deck with an AC run and stops when it is not 2.06 pF within 10 fF at tt. The high and low values below are the 234.1 and 180.0 fF a unit that the kit's own hh and ll sections give in the column sizing ("Column sizing", section MiM unit).

| Corner | Process | VDD (V) | Temperature (C) | MiM | C0 (pF) |
|---|---|---|---|---|---|
| tt_nom | tt | 1.80 | 27 | nominal | 2.0605 |
| ss_cold_low | ss | 1.62 | -40 | high | 2.3406 |
| ff_hot_low | ff | 1.62 | 85 | low | 1.7996 |
| ss_hot_high | ss | 1.98 | 85 | low | 1.7996 |
| ff_cold_high | ff | 1.98 | -40 | high | 2.3406 |

## Pedestal against the ratio

Hold-side dummy, 0.5 ns edges, pedestal in uV:

| Ratio | tt_nom | ss_cold_low | ff_hot_low | ss_hot_high | ff_cold_high |
|---|---|---|---|---|---|
| 0 | 793.5 | 497.6 | 895.1 | 1080.4 | 752.0 |
| 0.125 | 590.3 | 370.4 | 666.2 | 809.0 | 553.4 |
| 0.25 | 387.2 | 243.2 | 437.4 | 537.7 | 354.8 |
| 0.375 | 186.1 | 117.8 | 210.5 | 260.2 | 170.0 |
| 0.4375 | 88.6 | 57.4 | 100.0 | 124.5 | 80.2 |
| 0.45 | 69.3 | 45.5 | 78.0 | 97.4 | 62.4 |
| 0.4625 | 49.9 | 33.5 | 56.1 | 70.5 | 44.5 |
| 0.475 | 30.6 | 21.6 | 34.1 | 43.5 | 26.7 |
| 0.4875 | 11.3 | 9.7 | 12.3 | 16.6 | 9.0 |
| 0.5 | -7.9 | -2.5 | -8.6 | -12.0 | -9.2 |
| 0.5625 | -102.2 | -60.7 | -114.8 | -141.4 | -99.1 |
| 0.625 | -196.3 | -118.7 | -220.7 | -270.6 | -188.6 |
| 0.75 | -420.3 | -261.6 | -472.8 | -558.4 | -411.2 |
| 0.875 | -614.8 | -382.0 | -693.3 | -829.3 | -590.5 |
| 1 | -807.5 | -501.6 | -909.8 | -1101.4 | -769.0 |

![Pedestal against the dummy ratio](dummy_ratio.svg)

The pedestal falls almost linearly with the ratio, and a full-size dummy leaves the bare switch's pedestal with its sign turned (-807.5 against +793.5 uV at tt). The dummy takes back its whole channel charge, so the main switch puts very nearly half of its own on X. The split stays even with 0.5 ns edges, because the edge is fast against the time the channel needs to carry its charge towards VDD, and a half-size dummy leaves 2.5 to 12 uV.

## Gate edges

The column's buffers are not designed yet, so every corner also runs at 0.1, 2 and 5 ns. At tt, in uV:

| Ratio | 0.1 ns | 0.5 ns | 2 ns | 5 ns |
|---|---|---|---|---|
| 0 | 801.8 | 793.5 | 763.7 | 710.8 |
| 0.4375 | 95.2 | 88.6 | 65.4 | 24.3 |
| 0.45 | 75.8 | 69.3 | 46.1 | 5.3 |
| 0.4625 | 56.4 | 49.9 | 27.0 | -13.5 |
| 0.475 | 37.1 | 30.6 | 7.8 | -32.4 |
| 0.4875 | 17.7 | 11.3 | -11.3 | -51.2 |
| 0.5 | -1.6 | -7.9 | -30.4 | -70.1 |
| 0.5625 | -96.1 | -102.2 | -124.0 | -162.2 |

A slower edge sends more charge back to the stiff side, as expected, and the half-size dummy overcompensates by up to 70.1 uV at tt and 101.4 uV at ss_hot_high with 5 ns edges. The null moves from 0.5 at 0.1 ns to between 0.44 and 0.48 at 5 ns (about 0.45 at tt). The worst |pedestal| of each ratio over the five corners and the four edges:

| Ratio | 0.25 | 0.375 | 0.4375 | 0.45 | 0.4625 | 0.475 | 0.4875 | 0.5 | 0.5625 | 0.625 | 0.75 | 0.875 | 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Worst (uV) | 550.0 | 271.1 | 134.7 | 107.6 | 80.5 | 53.4 | 74.3 | 101.4 | 225.0 | 348.4 | 619.5 | 877.2 | 1136.1 |

The ratio 0.125 is not in the list, because the column-size switch cannot draw it.

## Side of the dummy

At the chosen ratio of 0.475, 0.5 ns edges, in uV:

| Corner | No dummy | Hold | Source | Both |
|---|---|---|---|---|
| tt_nom | 793.5 | 30.6 | 793.5 | 30.6 |
| ss_cold_low | 497.6 | 21.6 | 497.6 | 21.6 |
| ff_hot_low | 895.1 | 34.1 | 895.1 | 34.1 |
| ss_hot_high | 1080.4 | 43.5 | 1080.4 | 43.5 |
| ff_cold_high | 752.0 | 26.7 | 752.0 | 26.7 |

A dummy on the stiff side changes the pedestal by no more than 0.01 uV at any ratio, corner and edge, alone or next to a hold-side dummy. The CSV holds the three sides at every ratio, corner and edge.

## Chosen ratio

On the schematic, the least worst case at the column size is at 0.475, one dummy finger of 0.95 um. It keeps |pedestal| at 53.4 uV or less over every corner and every edge from 0.1 to 5 ns. The two ends of that range bound it, +53.4 uV at 0.1 ns and -48.6 uV at 5 ns, both at ss_hot_high, and the pedestal crosses zero near 2 ns. The architecture budgets the whole constant error at M17 at 0.1 mV systematic in the hot band, and this pedestal is part of it. At 0.475 the hot corners take up to 41.2 uV (ff_hot_low) and 53.4 uV (ss_hot_high), about half of the budget. A half-size dummy is the better choice only if the buffers' edges stay at 0.5 ns or faster (12.0 uV at worst there), because at 5 ns it uses the whole budget alone.

The extracted cell differs from the schematic. Its GD wiring on X (0.15 fF, "Switch with charge-injection dummies", section Generator) couples the gate swing onto X as a little more dummy would, about 0.05 of ratio, at every edge. So the column's cell is drawn at 0.425, the extracted counterpart of 0.475, as one dummy finger of 0.85 um. `signoff sim signoff/primitives.toml switch_pedestal --at tedge=0.1n,0.5n,2n,5n` on the extracted cells gave a worst |pedestal| over the corners and edges of 55.0 uV at 0.425 (ss_hot_high, 0.1 ns), 60.5 uV at 0.435 (ff_cold_high, 5 ns) and 87.0 uV at 0.45 (ss_hot_high, 5 ns), which agrees with the schematic's pick. Once the buffers are designed, their edges should replace the study's four and the ratio be picked again.

## Pedestal by hand

The column switch without dummies at tt. The threshold comes from an operating point with the switch closed (G at 0, X at VDD), read as `@m.x1.xm1.msky130_fd_pr__pfet_01v8[vth]`. Cox and the overlap capacitance come from the binned model that ngspice selects for the finger (`showmod`: toxe, epsrox, cgso, cgdo). The channel charge is W L Cox (V_SG - |V_th|) with the drawn W and L, and half of it lands on X. Every finger has one edge on X, so the overlap on X is (cgso + cgdo) x 1 um, and it couples the gate's last |V_th| of swing after the channel has gone.

| Quantity | Value |
|---|---|
| \|V_th\| | 0.7387 V |
| toxe, epsrox | 4.23 nm, 3.9 |
| Cox | 8.163 fF/um2 |
| W L Cox of one finger | 1.2245 fF (the model's C_gg with the switch closed is 1.2134 fF) |
| Channel charge, V_SG = 1.8 V | 2.599 fC |
| Overlap on X | 0.1050 fF |
| C0 | 2.0605 pF |
| Half the channel charge over C0 | 630.7 uV |
| Overlap charge over C0 | 37.6 uV |
| Pedestal by hand | 668.4 uV |
| Pedestal simulated | 793.5 uV |

The estimate is 15.8 % under the simulation. That is inside the 30 % we allow a first-order figure that splits the channel charge exactly in half and takes the drawn W and L and a threshold without drain bias.

## Running it

```
build/venv/bin/python doc/studies/switch/dummy_ratio.py --out doc/studies/switch
```

The script runs one ngspice deck a corner and one for the operating point, at most two at a time and each on one thread, in `build/work_study` (`--work` moves it). It takes about 13 minutes. It writes `dummy_ratio.csv` (corner, ratio, side, edge in ns, main switch width in um, pedestal in uV; every corner, ratio, side and edge) and `dummy_ratio.svg`, and prints the tables above. Both files say that the script generated them. The figures in this note are from that run. The plot is drawn with matplotlib, and `--from-csv` redraws it from the `dummy_ratio.csv` in `--out` without running ngspice. The same CSV always gives the same SVG, byte for byte. `tests/test_dummy_ratio_study.py` tests the netlist writer, the log reading, the pick, the plot and one tt run.
