#!/usr/bin/env python3
"""Sampled kT/C terms that a .noise window integral leaves out, referred to VOUT."""

import math

BOLTZMANN = 1.380649e-23
C_INT = 5e-12
T_INT = 8e-6
EDGE_TO_SAMPLE = 8.95e-6
SELFHEAT_SLOPE = 9.4e-3  # A/s, the pixel's own slope at tt
ROW_LIMIT_MV = 3.5


def ktc_uv(capacitance, celsius):
    return 1e6 * math.sqrt(BOLTZMANN * (celsius + 273.15) / capacitance)


def rms(*terms):
    return math.sqrt(sum(term * term for term in terms))


# integrating capacitor
for celsius in (-40, 27, 85):
    print(f"kT/C on C_int at {celsius:4d} C: {ktc_uv(C_INT, celsius):5.1f} uV")

# C0 through M17, g_ds from the ramp condition g_ds * I0 / C0 = slope
print()
for swing_mv in (20, 50):
    g_ds = SELFHEAT_SLOPE / (swing_mv * 1e-3 / EDGE_TO_SAMPLE)
    for c0_pf in (1, 5):
        for celsius in (27, 85):
            noise_uv = ktc_uv(c0_pf * 1e-12, celsius)
            vout_mv = 1e3 * g_ds * noise_uv * 1e-6 * T_INT / C_INT
            print(f"swing {swing_mv} mV, g_ds {1e6 * g_ds:4.2f} uS, C0 {c0_pf} pF, "
                  f"{celsius:2d} C: kT/C {noise_uv:4.1f} uV, at VOUT {vout_mv:5.3f} mV")

# tracking amplifier input noise, held over the read, that gives 0.1 mV at VOUT
print()
for swing_mv in (20, 50):
    g_ds = SELFHEAT_SLOPE / (swing_mv * 1e-3 / EDGE_TO_SAMPLE)
    held_uv = 1e6 * 0.1e-3 * C_INT / (g_ds * T_INT)
    print(f"g_ds {1e6 * g_ds:4.2f} uS: {held_uv:4.1f} uV rms at the amplifier input per 0.1 mV")

# rms sums against the row
print()
window_mv = 3.48
for label, terms in (("window integral", (window_mv,)),
                     ("+ C_int kT/C", (window_mv, 0.029)),
                     ("+ C0 kT/C 0.4 mV", (window_mv, 0.029, 0.4)),
                     ("+ tracking amplifier 0.3 mV", (window_mv, 0.029, 0.4, 0.3))):
    total = rms(*terms)
    verdict = "passes" if total <= ROW_LIMIT_MV else "fails"
    print(f"{label:30s} {total:6.3f} mV  {verdict}")
