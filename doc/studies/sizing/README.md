# Choosing the bands and the mirror sizes

The sizing (`python3 -m sizing.column`, see `doc/sizing.md`) checks one set of band edges and mirror sizes. This study is how that set was found. The binding figure is the noise: at every band edge the mirrors' `.noise` over the read's window, with kT/C of C0 and C_int, must stay at 3.2 mV or less with C_int at its low MiM corner, while C_int is as large as the responsivity allows with the MiM at its high corner.

## Why the noise is worst at the cold edges

The first mirror sizes (nfet_01v8 of 5/10 a unit, mirror C pfet_01v8_lvt of 25/10, two units a leg) miss the noise assert at six of the eight band edges of the chosen plan, by up to 47 % at the cool band's 0 C edge and by 3.7 % at 85 C (`python3 -m sizing.column` on `sizing/design.params` with those four sizes put back). The plan expected the miss at 85 C, where the TCR is smallest. It comes first at the cold end. With the chosen sizes, the noise over the responsivity at one edge (both in `doc/sizing.md`, each at its own MiM corner) is 2.07 nW at -40 C, against 1.48 to 1.70 nW from 0 to 85 C, because the mirrors' flicker noise does not fall as fast as the pixel current in the cold. Each band's C_int is set at its lower edge, so the noise at its upper edge decides how wide the band can be. In the cold the current doubles within about 25 C, so the cold bands are the narrowest.

## Band edges

`band_edges.py` runs both mirrors at every 5 C from -40 to 85 C and at VDET - VCM from 0.7 to 1.25 V, then takes each possible band on its own: C_int from the responsivity at its lower edge, and its noise margin if the responsivity, supply and swing asserts all hold. It then searches every partition into three or four bands for the one whose worst band keeps the most noise margin. BAND[1:0] allows four bands.

```
python3 doc/studies/sizing/band_edges.py --workers 2                 # the chosen mirrors
python3 doc/studies/sizing/band_edges.py --set mirror_n_device=nfet_01v8 --set mirror_n_w=5 \
    --set mirror_n_l=10 --set mirror_p_l=10                          # the first sizes
python3 doc/studies/sizing/band_edges.py --set mirror_n_device=nfet_01v8
python3 doc/studies/sizing/band_edges.py --set mirror_p_l=10
```

| Mirrors A and B (a leg) | Mirror C (a leg) | Best 3 bands | Best 4 bands |
|---|---|---|---|
| nfet_01v8, 10/10 | pfet_01v8_lvt, 50/10 | -55.5 % | -39.3 % |
| nfet_01v8, 20/20 | pfet_01v8_lvt, 50/20 | -9.8 % | -1.1 % |
| nfet_01v8_lvt, 20/20 | pfet_01v8_lvt, 50/10 | -12.3 % | 2.2 % |
| nfet_01v8_lvt, 20/20 | pfet_01v8_lvt, 50/20 | -11.2 % | 3.3 % |

The figures are the worst band's noise margin, with the benches' CG steps of `sizing/design.params` for every row. No mirror at these lengths passes with three bands, and the chosen sizes pass with four. The best four bands of the chosen sizes are -40 to -25, -25 to 0, 0 to 40 and 40 to 85 C. The study gives the cool band 1.2 V, because C_int comes in whole units and 1.2 V happens to land closer to a unit there. We keep 1.25 V, which costs the cool band margin it does not need (6.8 % on the study's plan against 4.8 % in `doc/sizing.md`), because then one VDET serves the three lower bands. The hot band runs at 1.0 V. A higher bias raises the responsivity faster than the noise but also the supply current, which reaches 87 uA at 85 C against the sizing's 90 uA. At 0.95 V the hot band gets 27 units instead of 29, and its noise margin falls to 0.7 % (`python3 -m sizing.column` with that one value changed), so we did not go lower.

## Mirror sizes

The flicker noise of a long device falls with its length at a given current, and its width hardly matters. The kit's models end at L = 20.2 um, so the main devices are 20 um long, and the generator now refuses a longer gate. A stack of two 20 um devices in series would act as a 40 um device and pass with three bands, but it needs a change to the generator and about four times the area of the present cells, which the column's 20,000 um2 cannot take. Within 20 um, the nfet_01v8_lvt has less flicker than the nfet_01v8 at every band edge, and it passes where the nfet_01v8 does not. Its width of 20 um a leg keeps W/L at 1, which holds the main device's saturation voltage where the 10/10 nfet_01v8 had it, so the ratio error bench still holds 0.2 % down to 0.5 V at the output. Mirror C gains 1.1 % of noise margin at 20 um instead of 10 um, at the cost of about 3,100 um2 and twice the gate load.

| Cell | Area (um2) | Load on G (pF) |
|---|---|---|
| trevet_mirror_n_col, nfet_01v8_lvt 10/20, 2 units a leg | 4,280 | 4.67 |
| trevet_mirror_p_col, pfet_01v8_lvt 25/20, 2 units a leg | 6,357 | 11.43 |

The areas are signoff's, ring included. The gate loads come from the sizing's operating point at 27 C and 12.5 uA. Amplifiers A, B and C drive them, so they enter the stability bench of the subtraction issue.
