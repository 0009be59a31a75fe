# IBIAS source for the column benches

The column sinks its master bias at IBIAS, and V_rep, the replica's drain voltage below VDD, is IBIAS through a poly resistor of the block (R_rep). The chip is expected to make IBIAS as a bandgap voltage over a resistor of the same poly, so V_rep = IBIAS x R_rep follows neither the poly's corner nor the supply ("trevet architecture", section Ramp generator). Every column bench makes IBIAS the same way with `bench/ibias_source.sp`. An ideal loop, a 1.2 V reference and an amplifier with a gain of 10^6, forces 1.2 V across a kit res_xhigh_po resistor, and a current-controlled source copies the resistor's current into the IBIAS pin, scaled by inom / 1 uA.

The loop sets the current, so the voltage of the diode that the pin sits on does not enter it. A bench that fed the pin from a voltage through a resistor would get (V - V_pin) / R instead, which moved V_rep by -10 to +8 % over the corners in a probe ("Design review of the architecture", fourth round, finding 41).

The reference, the amplifier and the copy are ideal, so they belong to the benches only. The block's netlist never holds them, and the datasheet states what the chip's IBIAS must be.

## Use

```
.include ibias_source.sp
Xibias ibias trevet_ibias_source inom=1u
```

| Port | Description |
|---|---|
| ibias | the block's IBIAS pin, into which the source pushes its current |

| Parameter | Default | Description |
|---|---|---|
| inom | 1u | IBIAS in A at tt and 27 C |

The resistor's low end and its body, and the copy's return, are on node 0, the bench's ground. The file loads no models, since the bench or sign-off supplies them. The pin must have a DC path to ground through the block, because a current source into an open node has no operating point.

## The resistor

The resistor is a sky130_fd_pr__res_xhigh_po_0p69 of 380.4 um. That is 600 squares at 2 kOhm/sq plus two heads of 92 Ohm, which carry 1.000 uA at 1.2 V at tt and 27 C (3 ppm high). res_xhigh_po is the poly that the plan expects for R_rep, and the source must use the same one. 0.69 um is the narrowest of the kit's fixed widths whose model has no current-crowding term, so the resistance is just the sheet times the squares plus the heads. Its r1 end and its body sit at ground, where the model's substrate term is zero. Turned round, it would carry 0.06 % more at tt.

The resistor is drawn for 1 uA whatever inom is, and the copy carries the scale. Its heads, voltage coefficient and corners are then the same for every nominal current that a bench asks for.

We default to 1 uA because it keeps both resistors easy to draw. With the sizing's V_rep of 30 mV, R_rep is 30 kOhm (15 squares of res_xhigh_po), and the chip's resistor at 1.2 V is 1.2 MOhm. If R_rep were much smaller, its two heads would no longer be small against its body.

## Corners

Sign-off puts the corner's models in place of a bench's own `.lib` line. The combined library pairs its resistor corners (sections ll, hh, hl and lh) with tt devices only, so for ss or ff with res high or low, sign-off writes out the process section and swaps its passive files: parameters_res_high for parameters_res_nom, parameters_cap_high for parameters_cap_nom, and res_high__cap_high for res_typical__cap_typical (low alike). `sizing/bias.py` builds its model cards the same way. Written out, a section loads in about 0.4 s, against about 10 s through a `.lib` line, which reads the whole library.

`python -m sizing.bias` runs the source at the column's five sign-off corners, one ngspice session a corner and two at a time (about 1.3 s in all), beside a bare resistor with 1.2 V across it. It fails unless every corner's IBIAS is within 0.5 % of the bare resistor's current and within 0.1 % between the pin at 0.5 V and at 0.9 V, and tt_nom within 0.5 % of inom. It printed:

| Corner | Process | VDD (V) | Temperature (C) | Passives | Sheet (ohm/sq) | IBIAS (uA) | IBIAS / nominal |
|---|---|---|---|---|---|---|---|
| tt_nom | tt | 1.80 | 27 | typ | 2000 | 1.0000 | 1.000 |
| ss_cold_low | ss | 1.62 | -40 | high | 2300 | 0.8696 | 0.870 |
| ff_hot_low | ff | 1.62 | 85 | low | 1700 | 1.1765 | 1.176 |
| ss_hot_high | ss | 1.98 | 85 | low | 1700 | 1.1765 | 1.176 |
| ff_cold_high | ff | 1.98 | -40 | high | 2300 | 0.8696 | 0.870 |

The range is 0.870 to 1.176 times nominal, 1.353 times from end to end. Only the sheet moves it (2000 / 2300 and 2000 / 1700), since the transistor process and VDD do not reach an ideal source.

Temperature does not move it either, and that is a limit of the simulation. ngspice applies no tc1 or tc2 to a resistor whose value is an expression (SkyWater PDK issue "ngspice does not apply tc1, tc2 to resistors with equation for r"), and the res_xhigh_po body is one. On silicon its model card's coefficients, about -2.5e-3/K from 25 C, would put IBIAS near 0.73 times nominal at -40 C with res high and 1.34 at 85 C with res low. V_rep holds either way, because R_rep is the same poly at the same temperature. The currents taken from IBIAS do not, so a budget that holds in sign-off at 1.18 times nominal can still miss on silicon.

`--cases tests/cases` stores each corner's log for the tests, and `--read DIR` prints the table from stored logs without running.
