# Sizing the ramp

The ramp sizing (`sizing/ramp.py`, run by `python3 -m sizing.column`) checks one set of ramp sizes against the asserts in `doc/sizing.md`. This note explains how that set was chosen, and why seven asserts stay listed as misses.

## Ramp condition

The thesis's equation (5-6) ("Readout Electronics for Microbolometer Infrared Focal Plane Array", section 5.1.2) equates the ramp's slope with the self-heating slope of a metal film, which falls. Our vanadium oxide has a negative TCR, so the pixel current rises at

dI/dt = |alpha| V I_pix^2 / C

and M17 adds I_ramp = g_ds V_X(t) to the reference, with V_X(t) = I0 t / C0 measured down from VDD. Cancelling needs

g_ds I0 / C0 = |alpha| V I_pix^2 / C

with the same sign on both sides. With g_ds = (M17 strings / replica strings) I_rep / V_rep and both I_rep and I0 copies of I_pix, R drops out. The swing on C0 at the sample is then swing = slope x t_ramp / g_ds, with t_ramp from the bias edge to the sample (8.95 us). The trim moves I0 but not the swing, because the code that cancels always brings I0 / C0 to slope / g_ds. So the swing is set by M17's units, V_rep and I_rep, and it moves across a band with |alpha| I_pix.

The sizing takes g_ds as the conductance that passes the same charge through the integrator window as M17's simulated curve, with V_SD rising linearly to the swing. A replica at V_rep = 30 mV, near the middle of the swing, matches that conductance within 1 to 3 % over the corners and temperatures. At 50 mV the two differ by 5 to 22 %, and at 100 mV by 74 to 106 %, because the pfet_01v8 near 0.2 V of overdrive is far from the square law (probe of a 1/20 um device in `build/work_ramp`, not kept). The small V_rep needs the replica amplifier to be auto-zeroed with the tracking amplifier, so its held voltage enters the noise as a gain error of the ramp ("replica auto-zero" in the noise table).

## Choices

| Part | Choice | Why |
|---|---|---|
| M17 and replica | strings of pfet_01v8 0.42/20 um, 3 in series in the cold band and single devices above | overdrive of 0.2 to 0.5 V at every edge, within the replica amplifier's reach at 1.62 V |
| V_rep | 30 mV from IBIAS through a poly resistor | IBIAS is taken as the chip's bandgap over a resistor of the same poly, so V_rep follows neither the poly's corner nor the supply (2 % allowed). A V_rep from IBIAS alone would follow the poly's 14 % and add to C0's 13 %, and one from VDD would move 11 % with the supply |
| Copy leg | 2 to 15 units of nfet_01v8_lvt 0.42/20 um on mirror A's gate line, by band | keeps the copy leg near 0.5 to 1 uA in every band, where its units work at mirror A's moderate inversion |
| Splitter | common-gate stages of nfet_01v8, 256 units of 0.42/20 um, then 128 units of 0.42/2 um for the trim | the first stage's node carries the whole copy leg and settles fast; the second stage's units carry about 0.1 nA, so they are short to keep the node's capacitance down |
| Trim | base units by band, plus TRIM[5:0] in binary units | the base places each band's span on its need |
| Keep-alive | IPIX takes a copy of I_ref in every cycle without phi2, and the precharge switch stays closed until the phi2 edge | I0 then flows through the switch until the edge, so the ramp starts with the bias and the path only moves by the pixel's difference from the reference |
| C0 | 10 MiM units | its kT/C, I0 shot noise and the switch pedestal fit, and the array holds it already |

The start is the charge that I0 falls short by after the phi2 edge, over I0, from a transient of the copy leg and splitter with the copy leg's gate stepping from mirror A's gate at the keep-alive current to its gate at I_pix. For the column's nominal pixel the step is the keep-alive's 2 % and the start is 14 to 24 ns. For a pixel 5 % off the reference it is 49 to 80 ns, which the reduction over the pixel spread carries.

## Three attempts at the trim span

The span must hold, for every corner of C0 and V_rep, every process, both band edges and 3 sigma of the copies, the I0 that cancels, and a doubled I0 must lie above its top at signoff's corners. The first two needs set a ratio of top over bottom, and 64 codes over a base of B units give (B + 63) / B, so a doubled I0 stays outside only for B of about 57 or more, a ratio of 2.1 at most. C0 alone spreads 1.30, alpha V drifts by 1.13 to 1.31 in a band and V_rep by 1.04, which leaves about 3 % of sigma for the copies.

| Attempt | First stage | Copies' sigma | Worst band's need against its span |
|---|---|---|---|
| 1 | 128 units of 0.42/8 um, one base of 59 | 4.1 to 7.5 % | 46 % over the top (cold) |
| 2 | 256 units of 0.42/20 um, one base of 59 | 2.2 to 3.7 % | 17 % under the bottom (room) |
| 3 | as 2, a base by band | 2.2 to 3.7 % | 5.7 % under the bottom (cool) |

Attempts 1 and 2 were runs of `python3 -m sizing.column` with those values in `sizing/design.params`. Attempt 3 is the committed design. The first stage's units work in weak inversion, where a current's sigma is the threshold sigma times about 25 per volt, so every halving of the copies' sigma costs four times the area. The first stage already holds 2,150 um2 of gate. The cold band fits. The cool, room and hot bands miss by 1.8 to 5.7 % of their span at the extreme pairing of corners and 3 sigma, and they stay listed. A halved M17 is still caught at every signoff corner (1.0 % of margin at the hot corners).

## The swing window

The swing moves across a band with |alpha| I_pix, which spans 6.29 times over the four bands. The window of 30 to 50 mV allows 1.67 a band. The cold band's upper edge cannot move above -25 C, because the noise assert at that edge then misses (3.19 mV against 3.2 mV at -19 C before the ramp's noise terms). The room band then spans 1.77 times, and its 0 C edge reads 29.3 mV. It stays listed. The constant error, the offset and the reduction are all taken at the swing that each edge has, so they include this miss.

## What the sizing does not cover yet

The splitter's shares come from operating points at tt, so their drift with process is not in the span. The pedestals come from the schematic switches, with the precharge switch at the ratio that stands in for the drawn cell. The tracking and replica amplifiers are represented by their input pair's threshold sigma, a gain of 1000 and their input device's noise. The start leaves out amplifier A's loop and the replica loop, which the column's `ramp_start` row measures.
