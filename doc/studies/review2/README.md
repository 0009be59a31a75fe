# Second review, short probes

Each deck is the shortest run we could find that shows one of the five cases of the second review. None of the blocks involved is built yet, so the decks use ideal elements wherever a block is missing and the kit's models (tt, 27 C) wherever a transistor sets the answer. The bolometer decks include `model/bolometer.sp` by a path relative to the deck, so they can be run from any scratch folder:

```
export OMP_NUM_THREADS=1
ngspice -b doc/studies/review2/trim_null.sp     # case 1, about 2 s
ngspice -b doc/studies/review2/corner_r0.sp     # case 2, under 1 s
ngspice -b doc/studies/review2/trim_leg.sp      # case 3, about 2.5 min
ngspice -b doc/studies/review2/ipix_loop.sp     # case 4, a few seconds
python3 doc/studies/review2/noise_sums.py       # case 5
```

The read timing is the plan's: phi2 from cycle 11 (0.55 us), reset until cycle 30 (1.5 us), sample at cycle 190 (9.5 us), with C_int = 5 pF, so 1 nA held over the read gives 1.6 mV at VOUT.

## Case 1: choosing the trim code from VOUT

`trim_null.sp` reads a heated `trevet_bolometer` against a `trevet_bolometer_ref`, both at 100 kOhm and 1.25 V, through an ideal subtraction and integrator. Mirror A's copy is off by -0.8 %, 0 or +0.8 % (100 nA, 160 mV at VOUT). The ramp is 9.4 nA/us times the trim factor, and the factor runs over the 32 codes from 0.7 to 1.45. For each code the deck prints VOUT at the sample, the second difference VOUT(190) - 2 VOUT(110) + VOUT(30), and the residual against the frozen read. It then reports which code each search would pick.

| Mirror A copy | Frozen-read search | Null of VOUT(190) | Null of the second difference |
|---|---|---|---|
| -0.8 % | code 12, 0.02 mV left | code 0 (end of span), 21.6 mV left | code 12, 0.02 mV left |
| 0 | code 12, 0.47 mV left | code 12, 0.47 mV left | code 12, 0.47 mV left |
| +0.8 % | code 13, 0.88 mV left | code 31 (end of span), 33.3 mV left | code 13, 0.88 mV left |

The uncancelled self-heating is 73.7 to 74.6 mV, so a VOUT null reduces it only 3.4x and 2.2x at one sigma of mismatch. With IFPN as the null, any code can be made to read zero because IFPN is a constant current, so that search has no minimum at all. The second difference removes every constant and linear term (mismatch, IFPN, the reset pedestal) and keeps only the curvature. It picks the same code as the frozen read and changes by about 0.73 mV per code. That step is small against the 3.5 mV rms that the noise row allows for a single read, so a calibration with it must average several reads per code. The case holds.

## Case 2: R0 at the corner temperatures

`corner_r0.sp` runs the model at 1.25 V from the phi2 edge with R0 at 27 C, at -40 C and 85 C on R0 exp(-0.02 (T - 27)), and at -40 C on the linear law (which gives a negative resistance at 85 C). Each R0 has a dark, a 10 nW and a frozen instance, and the currents are integrated over the read window into 5 pF.

| R0 | Current | Slope | Responsivity | Uncancelled self-heating | Loop gain |
|---|---|---|---|---|---|
| 100 kOhm (27 C) | 12.50 uA | 9.4 nA/us | 1.69 mV/nW | 74.2 mV | 1.31 |
| 381.9 kOhm (-40 C) | 3.27 uA | 0.64 nA/us | 0.44 mV/nW | 5.1 mV | 0.34 |
| 234 kOhm (-40 C, linear law) | 5.34 uA | 1.71 nA/us | 0.72 mV/nW | 13.5 mV | 0.56 |
| 31.35 kOhm (85 C) | 39.87 uA | 98 nA/us | 5.54 mV/nW | 766 mV | 4.17 |

The responsivity follows the current, as expected from dI = |TCR| I P_IR / G, and misses the 1.0 mV/nW row at -40 C on both laws. At 85 C mirror C carries twice 39.9 uA, so the plan's 58 uA becomes about 58 - 25 + 80 = 113 uA against the 100 uA row, before the I0 and I_rep copies that also scale. The uncancelled read at 85 C swings 766 mV, more than the output's room above VCM at 1.62 V, so the reduction figure's numerator would clip. The case holds.

We also tried a law with a fixed activation energy (the same TCR at 27 C, |TCR| growing as 1/T^2). It gives 561 kOhm and 0.49 mV/nW at -40 C, which still fails, but 37.8 kOhm and about 99 uA at 85 C, which sits right on the supply limit. So the hot-corner supply figure depends on the law that the model adopts.

## Case 3: a trim leg on mirror A's gate line

`trim_leg.sp` biases a 10/10 nfet_01v8 at 12.5 uA (V_GS = 0.848 V) and hangs two legs from the same gate line with their drains at 0.7 V. The long leg is 171 devices of 0.42/20 in series, because the kit's bins stop at L = 20 um. The short leg is one 0.8/10 device.

| Leg | DC current | Size | Gate capacitance | Current 1 us after the gate step | Within 1 % of final |
|---|---|---|---|---|---|
| 171 x 0.42/20 in series | 1.129 nA | 8,143 squares, 3,420 um long, 1,436 um2 | 7.86 pF | 0.45 pA (0.04 %) | 2.43 ms |
| 0.8/10 | 0.777 uA | 0.08 squares | | 0.777 uA | 11 ns, the end of the 1 ns edge |

One 10/10 gate of mirror A is 0.573 pF, so this single leg adds about seven times the capacitance of mirror A's own two gates. The kit needs fewer squares than the square-law estimate of 10,900, but the conclusion is the same. The leg cannot settle within the first microsecond of phi2, and a binary-weighted set of legs, each at the minimum width, would add roughly twice this capacitance. The case holds.

We first also stepped the drain of the series chain with the gate held. The intermediate nodes between saturated segments then charge through their output conductance and settle over tens of milliseconds, which is an artefact of the chain and not of a real long channel, so that run was dropped.

## Case 4: the loop at IPIX

`ipix_loop.sp` is the linear loop: amplifier A as 30 uS into its gate node, mirror A as 80 uS, the 100 kOhm pixel and the column line capacitance at IPIX. The loop is broken at amplifier A's input with 1 GH and 1 F for the AC run, and a 12.5 uA step at the phi2 edge drives the transient. The deck also takes gm and C_gg of a kit 10/10 nfet_01v8 at 12.5 uA (74.6 uS and 0.567 pF) and reruns the loop with them.

| Mirror gm | Gate node | IPIX | Crossover | Phase margin | Ringing left at reset end | Error at VOUT |
|---|---|---|---|---|---|---|
| 80 uS | 1.5 pF | 2 pF | 4.47 MHz | 10.1 deg | 8.1 % | 40.6 fC, 8.1 mV |
| 74.6 uS (kit) | 1.13 pF (kit) | 2 pF | 4.96 MHz | 9.2 deg | 8.0 % | -35.1 fC, -7.0 mV |
| 80 uS | 1.5 pF | 0.5 pF | 8.73 MHz | 20.1 deg | 0.007 % | 0.003 mV |
| 80 uS | 1.5 pF | 1 pF | 6.27 MHz | 14.3 deg | 0.86 % | -0.16 mV |
| 80 uS | 1.5 pF | 5 pF | 2.84 MHz | 6.5 deg | 34 % | -51 mV |
| 80 uS | 1.5 pF | 10 pF | 2.01 MHz | 4.6 deg | 59 % | 108 mV |

"Left at reset end" is the largest error of mirror A's copy over the first 0.24 us after the reset opens, as a share of 12.5 uA. The error at VOUT is the copy's error integrated from the end of reset to the sample over 5 pF. The column line of a real array sits on IPIX and not on IREF, so the two sides do not ring alike and the error does not cancel in the subtraction. At 2 pF the error exceeds the 5 mV offset row, and the margin falls further as the line grows. The case holds for the plan as written, with the caveat that amplifier A is not designed yet and the linear model keeps the mirror's gm constant through the step.

## Case 5: what the noise figure leaves out

`noise_sums.py` refers the sampled kT/C terms to VOUT. C_int contributes 25 to 31 uV over the temperature range, which is negligible. C0 acts through M17. Its kT/C voltage is held on X for the whole read, so it adds g_ds times that voltage as a constant current. The ramp condition g_ds I0 / C0 = 9.4 nA/us with a 20 to 50 mV swing at the sample gives g_ds = 4.21 to 1.68 uS, and the term at VOUT is 0.08 to 0.47 mV (C0 from 5 pF to 1 pF, 27 and 85 C). The tracking amplifier's low-frequency noise enters the same way, at 0.1 mV for every 15 to 37 uV rms held at its input.

| Sum | Output noise | Against 3.5 mV |
|---|---|---|
| window integral only | 3.480 mV | passes |
| with C_int kT/C | 3.480 mV | passes |
| with C0 kT/C of 0.4 mV | 3.503 mV | fails |
| with 0.3 mV from the tracking amplifier as well | 3.516 mV | fails |

A `.noise` run gives a spectrum about one operating point, so it has no term for a charge that a switch samples and then holds. With the precharge switch closed, X sits at VDD and the ramp branch is meant to carry no current, so the tracking amplifier and M17 have no path to the output in that operating point. The case holds. Note also that I0 and I_rep copy the pixel current, so g_ds grows with it, With R0 following the corner temperature (case 2), g_ds and the C0 term at 85 C are about 3.2 times the figures above.

## After the thermistor law

The bolometer model has since moved to the thermistor law R0 exp(B (1/T - 1/T0)), evaluated at the simulator's temperature plus the pixel's heating. Both bolometer decks above still run at 27 C and set R0 for each corner in the netlist, so their frozen currents and loop gains are unchanged, and only the heating moves, because the TCR now falls as the pixel warms. Rerun on the new model, `corner_r0.sp` gives 74.0 mV of self-heating at 100 kOhm (74.2 mV above), 1.684 mV/nW, and 759 mV at 31.35 kOhm (766 mV). `trim_null.sp` gives 73.5 to 74.4 mV uncancelled. The second-difference null keeps its codes (12, 12 and 13), but the frozen-read search now picks code 12 at +0.8 %, one code from the second difference, which leaves 1.10 mV against 0.70 mV. The "cold" and "hot" rows of `corner_r0.sp` still use -0.02 1/K, and the model now gives -0.033 and -0.014 1/K at -40 and 85 C, so `doc/sizing.md` holds the corner figures that count.
