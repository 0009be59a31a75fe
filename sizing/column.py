"""Column sizing: the band table and the mirror sizes, checked against the sizing's limits.

Usage: python3 -m sizing.column [--design FILE] [--out DIR] [--workers N] [--figures FILE]
"""

import argparse
import concurrent.futures
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sizing import calibration, kit, params, ramp
from sizing.bolometer import KELVIN, Pixel
from sizing.noise import ktc, window_rms
from sizing.params import SizingError

ROOT = Path(__file__).resolve().parents[1]
BANDS = ("cold", "cool", "room", "hot")
MIRRORS = ("n", "p")
MIRROR_KEYS = {"device": "word", "w": "number", "l": "number", "nin": "number", "ratio": "number",
               "wc": "number", "lc": "number", "pattern": "word", "cascode_step": "number"}

# the sizing's own limits, inside the specification's rows
LIMITS = {
    "responsivity": 1.15,     # mV/nW, C_int at its high MiM corner; the row is 1.0
    "supply": 90e-6,          # A, bolometer currents excluded; the row is 100 uA
    "noise": 3.2e-3,          # V rms, mirrors and kT/C; the row is 3.5 mV with everything
    "mismatch": 0.4,          # %, Pelgrom sigma of one mirror's ratio; the row is 0.5 %
    "vdet": 1.98,             # V, the 1.8 V devices' rating at IPIX and IREF
}

SCHEMA = {
    "bolometer_r0": "number", "bolometer_b": "number", "bolometer_t0": "number",
    "bolometer_heat_capacity": "number", "bolometer_conductance": "number",
    "vcm": "number", "vdd_low": "number", "vdd_nominal": "number", "integrator_headroom": "number",
    "temperature_low": "number", "temperature_high": "number",
    "design_temperature": "number", "design_bias": "number",
    "mim_unit_w": "number", "mim_unit_l": "number",
    "supply_integrator": "number", "supply_amplifiers": "number", "supply_tracking": "number",
    "supply_cascode_bias": "number", "supply_bias": "number",
    **ramp.RAMP_SCHEMA,
}
for band in BANDS:
    SCHEMA[f"{band}_top"] = "number"
    SCHEMA[f"{band}_bias"] = "number"
for mirror in MIRRORS:
    for key, kind in MIRROR_KEYS.items():
        SCHEMA[f"mirror_{mirror}_{key}"] = kind


@dataclass
class Band:
    name: str
    code: int
    low: float
    high: float
    bias: float
    units: int = 0
    edges: list = field(default_factory=list)


@dataclass
class Check:
    name: str
    where: str
    value: float
    limit: float
    kind: str            # "min" or "max"

    @property
    def margin(self):
        if self.kind == "min":
            return self.value / self.limit - 1
        return 1 - self.value / self.limit

    @property
    def passed(self):
        return self.value >= self.limit if self.kind == "min" else self.value <= self.limit


def load_design(path):
    design = params.read(path, SCHEMA)
    for name in ("bolometer_r0", "bolometer_t0", "bolometer_heat_capacity", "bolometer_conductance",
                 "vcm", "vdd_low", "vdd_nominal", "integrator_headroom", "mim_unit_w", "mim_unit_l",
                 "design_bias"):
        if design[name] <= 0:
            raise SizingError(f"{path.name}: {name} must be positive: {design[name]}")
    for name in ("supply_integrator", "supply_amplifiers", "supply_tracking", "supply_cascode_bias", "supply_bias"):
        if design[name] < 0:
            raise SizingError(f"{path.name}: {name} must not be negative: {design[name]}")
    for mirror in MIRRORS:
        for key in ("nin", "ratio"):
            value = design[f"mirror_{mirror}_{key}"]
            if value != int(value) or value < 1:
                raise SizingError(f"{path.name}: mirror_{mirror}_{key} must be a whole number from 1: {value}")
    if not design["mirror_n_device"].startswith("nfet") or not design["mirror_p_device"].startswith("pfet"):
        raise SizingError(f"{path.name}: mirror n must be an nfet and mirror p a pfet")
    ramp.check_design(design, path.name)
    return design


def bands_of(design):
    bands, low = [], design["temperature_low"]
    for code, name in enumerate(BANDS):
        high = design[f"{name}_top"]
        bias = design[f"{name}_bias"]
        if high <= low:
            raise SizingError(f"band {name} runs from {low} to {high} C")
        if bias <= 0:
            raise SizingError(f"band {name} has a bias of {bias} V")
        bands.append(Band(name, code, low, high, bias))
        low = high
    if low != design["temperature_high"]:
        raise SizingError(f"the last band ends at {low} C, not at {design['temperature_high']} C")
    return bands


def timing(design):
    """Bias edge, reset end and output sample of the read, in seconds."""
    return calibration.BIAS_TIME, calibration.RESET_END, calibration.OUTPUT_TIME


def output_room(design):
    """How far VOUT can rise above VCM at the lowest supply."""
    return design["vdd_low"] - design["vcm"] - design["integrator_headroom"]


def pixel_of(design):
    return Pixel(design["bolometer_r0"], design["bolometer_b"], design["bolometer_t0"],
                 design["bolometer_heat_capacity"], design["bolometer_conductance"])


def mirror_parameters(design, mirror):
    result = {}
    for key in ("device", "w", "l", "nin", "ratio", "wc", "lc", "pattern"):
        value = design[f"mirror_{mirror}_{key}"]
        result[key] = params.number_text(value)
    return result


def operating_points(design, bands):
    """(temperature, current) of every band edge and of the design point, without repeats."""
    pixel = pixel_of(design)
    points = []
    for band in bands:
        for temperature in (band.low, band.high):
            point = (temperature, pixel.current(temperature, band.bias))
            if point not in points:
                points.append(point)
    design_point = (design["design_temperature"], pixel.current(design["design_temperature"], design["design_bias"]))
    if design_point not in points:
        points.append(design_point)
    return points


def kit_figures(design, folder, workers):
    """Everything the sizing takes from ngspice: the MiM unit, both mirrors' noise
    spectra and gm/Id at every operating point, and the ramp's runs."""
    bands = bands_of(design)
    points = operating_points(design, bands)
    folder.mkdir(parents=True, exist_ok=True)
    mim = kit.mim_unit(folder / "mim", design["mim_unit_w"], design["mim_unit_l"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        mirrors = {mirror: pool.submit(kit.mirror_points, folder / f"mirror_{mirror}",
                                       mirror_parameters(design, mirror), design[f"mirror_{mirror}_cascode_step"],
                                       points, design["vdd_nominal"], design["vcm"])
                   for mirror in MIRRORS}
        collect = ramp.kit_figures(design, bands, pixel_of(design), mim, folder / "ramp", pool)
        figures = {"mim": mim, "points": points,
                   "mirrors": {mirror: future.result() for mirror, future in mirrors.items()},
                   "ramp": collect()}
    for mirror in MIRRORS:
        parameters = mirror_parameters(design, mirror)
        finger = float(parameters["w"]) / 2
        figures.setdefault("sigma", {})[mirror] = kit.threshold_sigma(parameters["device"], finger,
                                                                      float(parameters["l"]))
    return figures


# The stored figures: the kit figures as JSON, each string grid cut down to the rows
# around the gate voltages that the sizing solves for, because the whole grids would
# take some 12 MB. tests/cases/sizing/kit_figures.json is one, from make sizing-update.
FIGURES_COMMAND = "make sizing-update"


def figures_record(figures):
    """The kit figures as JSON values; taken before size(), which caches into them."""
    ramp_figures = figures["ramp"]
    return {
        "command": FIGURES_COMMAND,
        "mim": dict(figures["mim"]),
        "sigma": dict(figures["sigma"]),
        "points": [list(point) for point in figures["points"]],
        "mirrors": [{"mirror": mirror, "point": index, **figure}
                    for mirror, runs in figures["mirrors"].items() for index, figure in enumerate(runs)],
        "strings": [{"process": process, "temperature": temperature, "series": series,
                     "vsd": list(vsd), "vsg": list(vsg), "current": [list(row) for row in table]}
                    for process, grids in ramp_figures["strings"].items()
                    for (temperature, series), (vsd, vsg, table) in grids.items()],
        "thresholds": [{"process": process, "temperature": temperature, "vth": vth}
                       for process, values in ramp_figures["vth"].items() for temperature, vth in values.items()],
        "splitter": [{"band": band, "temperature": temperature, **figure}
                     for (band, temperature), figure in ramp_figures["splitter"].items()],
        "starts": [{"band": band, "corner": corner, "runs": runs}
                   for (band, corner), runs in ramp_figures["starts"].items()],
        "pedestals": ramp_figures["pedestals"],
        "amplifier": {"density": ramp_figures["amplifier"], "temperature": ramp_figures["amplifier_temperature"]},
    }


def solved_rows(record, gates):
    """The record with each string grid kept on the rows around the V_SG of every solve
    in `gates` ((process, temperature, series) -> V_SG list), and grids never solved left out."""
    strings = []
    for grid in record["strings"]:
        key = (grid["process"], grid["temperature"], grid["series"])
        if key not in gates:
            continue
        vsg = grid["vsg"]
        rows = set()
        for gate in gates[key]:
            row = max(index for index in range(len(vsg) - 1) if vsg[index] >= gate)
            rows.update(range(max(row - 1, 0), min(row + 3, len(vsg))))
        rows = sorted(rows)
        strings.append(dict(grid, vsg=[vsg[row] for row in rows], current=[grid["current"][row] for row in rows]))
    return dict(record, strings=strings)


def figures_text(record):
    """One line for each part, and for each item of a part that is a list of records."""
    parts = []
    for key, value in record.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            items = ",\n  ".join(json.dumps(item, allow_nan=False) for item in value)
            parts.append(f"{json.dumps(key)}: [\n  {items}\n ]")
        else:
            parts.append(f"{json.dumps(key)}: {json.dumps(value, allow_nan=False)}")
    return "{" + ",\n ".join(parts) + "\n}\n"


def figures_of(record, source):
    """The kit figures of a record, as kit_figures gives them."""
    try:
        points = [tuple(point) for point in record["points"]]
        mirrors = {mirror: [None] * len(points) for mirror in MIRRORS}
        for item in record["mirrors"]:
            figure = dict(item)
            mirrors[figure.pop("mirror")][figure.pop("point")] = figure
        if any(figure is None for runs in mirrors.values() for figure in runs):
            raise ValueError("a mirror run is missing at a point")
        strings, thresholds = {}, {}
        for grid in record["strings"]:
            strings.setdefault(grid["process"], {})[(grid["temperature"], grid["series"])] = (
                grid["vsd"], grid["vsg"], grid["current"])
        for item in record["thresholds"]:
            thresholds.setdefault(item["process"], {})[item["temperature"]] = item["vth"]
        ramp_figures = {
            "strings": strings, "vth": thresholds,
            "splitter": {(item["band"], item["temperature"]): {key: value for key, value in item.items()
                                                               if key not in ("band", "temperature")}
                         for item in record["splitter"]},
            "starts": {(item["band"], item["corner"]): item["runs"] for item in record["starts"]},
            "pedestals": record["pedestals"],
            "amplifier": record["amplifier"]["density"],
            "amplifier_temperature": record["amplifier"]["temperature"],
        }
        return {"mim": record["mim"], "points": points, "mirrors": mirrors, "sigma": record["sigma"],
                "ramp": ramp_figures}
    except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
        raise SizingError(f"{source}: not a figures file of the sizing ({error!r})") from None


def read_figures(path):
    return figures_of(kit.read_record(path), path)


def point_figures(figures, point):
    index = figures["points"].index(point)
    return {mirror: figures["mirrors"][mirror][index] for mirror in MIRRORS}


def mirror_mismatch(figures, mirror, point):
    """Pelgrom sigma of the output over input current, in %: each finger's threshold
    sigma through the ratio's simulated sensitivity to its leg's threshold."""
    figure = point_figures(figures, point)[mirror]
    spread = figure["shift_in"] ** 2 / figure["fingers_in"] + figure["shift_out"] ** 2 / figure["fingers_out"]
    return 100 * figures["sigma"][mirror] * math.sqrt(spread)


def unit_noise(figure, integration):
    """Window integral of one mirror's spectrum on 1 F; kept on the figure for reuse."""
    key = ("window", integration)
    if key not in figure:
        figure[key] = window_rms(figure["frequencies"], figure["densities"], integration, 1.0)
    return figure[key]


def size_band(design, figures, band):
    """C_int of one band and the figures and checks at both its edges."""
    pixel = pixel_of(design)
    bias_time, reset_end, sample = timing(design)
    integration = sample - reset_end
    mim = figures["mim"]
    if not 0 < mim["low"] < mim["nominal"] < mim["high"]:
        raise SizingError(f"MiM unit corners out of order: {mim}")
    if design["vcm"] + band.bias > LIMITS["vdet"]:
        raise SizingError(f"band {band.name}: VDET of {design['vcm'] + band.bias:.3f} V is above "
                          f"{LIMITS['vdet']} V")

    # the largest C_int that keeps the responsivity at both edges, MiM high
    per_farad = min(pixel.responsivity(t, band.bias, integration, 1.0) for t in (band.low, band.high)) * 1e-6
    band.units = math.floor(per_farad / (LIMITS["responsivity"] * mim["high"]) * (1 + 1e-12))
    if band.units < 1:
        raise SizingError(f"band {band.name}: no C_int of whole MiM units reaches the responsivity")

    band.edges, checks = [], []
    for temperature in (band.low, band.high):
        where = f"{band.name} {temperature:g} C"
        kelvin = temperature + KELVIN
        current = pixel.current(temperature, band.bias)
        high = band.units * mim["high"]
        low = band.units * mim["low"]
        responsivity = pixel.responsivity(temperature, band.bias, integration, high) * 1e-6

        mirrors = point_figures(figures, (temperature, current))
        noise_n = unit_noise(mirrors["n"], integration) / low
        noise_p = unit_noise(mirrors["p"], integration) / low
        noise_cint = ktc(kelvin, low)
        swing = pixel.uncancelled(temperature, band.bias, bias_time, reset_end, sample, low)

        band.edges.append({
            "temperature": temperature, "current": current, "resistance": pixel.resistance(temperature),
            "tcr": pixel.tcr(temperature), "responsivity": responsivity,
            "noise_n": noise_n, "noise_p": noise_p, "noise_cint": noise_cint, "swing": swing,
            "slope": pixel.heating_slope(temperature, band.bias),
            "mismatch_n": mirror_mismatch(figures, "n", (temperature, current)),
            "mismatch_p": mirror_mismatch(figures, "p", (temperature, current)),
        })
        checks += [
            Check("responsivity", where, responsivity, LIMITS["responsivity"], "min"),
            Check("swing", where, swing, output_room(design), "max"),
        ]
    return checks


def size(design, figures):
    """The band table, the ramp and every checked figure. Pure arithmetic on the kit's figures."""
    pixel = pixel_of(design)
    bands = bands_of(design)
    bias_time, reset_end, sample = timing(design)
    checks = []
    for band in bands:
        checks += size_band(design, figures, band)

    def mirror_of_point(temperature, current):
        figure = point_figures(figures, (temperature, current))["n"]
        return {"gm_id": figure["gm_id"], "sigma": figures["sigma"]["n"] / math.sqrt(figure["fingers_in"])}
    plans, ramp_checks, ramp_totals = ramp.size_ramp(design, bands, pixel, figures["mim"], figures,
                                                     figures["ramp"], mirror_of_point, Check)
    checks += ramp_checks

    # noise and supply at every band edge, with the ramp's terms and currents
    for band in bands:
        for edge, plan in zip(band.edges, plans[band.name]["edges"]):
            where = f"{band.name} {edge['temperature']:g} C"
            terms = plan["noise_terms"]
            edge["noise_terms"] = terms
            edge["noise"] = math.sqrt(2 * edge["noise_n"] ** 2 + edge["noise_p"] ** 2 + edge["noise_cint"] ** 2 +
                                      sum(value ** 2 for value in terms.values()))
            keepalive = ramp.nonphi2_share(design) * edge["current"]
            edge["supply_parts"] = {
                "mirror C": 2 * edge["current"], "copy leg": plan["copy_share"] * edge["current"],
                "keep-alive": keepalive, "integrator": design["supply_integrator"],
                "amplifiers A, B and C": design["supply_amplifiers"], "tracking and replica": design["supply_tracking"],
                "cascode bias": design["supply_cascode_bias"], "master bias": design["supply_bias"]}
            edge["supply"] = sum(edge["supply_parts"].values())
            checks.append(Check("noise", where, edge["noise"], LIMITS["noise"], "max"))
            checks.append(Check("supply", where, edge["supply"], LIMITS["supply"], "max"))

    design_point = (design["design_temperature"],
                    pixel.current(design["design_temperature"], design["design_bias"]))
    mismatch = {mirror: mirror_mismatch(figures, mirror, design_point) for mirror in MIRRORS}
    for mirror in MIRRORS:
        checks.append(Check(f"mismatch {mirror}", f"{design_point[0]:g} C, "
                            f"{design_point[1] * 1e6:.2f} uA", mismatch[mirror], LIMITS["mismatch"], "max"))
    return {"bands": bands, "checks": checks, "mismatch": mismatch, "design_point": design_point,
            "integration": sample - reset_end, "ramp_time": sample - bias_time, "ramp": plans,
            "ramp_totals": ramp_totals}


def worst(checks, name):
    """The check of that name with the smallest margin; the first of equal margins."""
    chosen = None
    for check in checks:
        if check.name == name and (chosen is None or check.margin < chosen.margin):
            chosen = check
    if chosen is None:
        raise SizingError(f"no check named {name}")
    return chosen


def check_names(checks):
    names = []
    for check in checks:
        if check.name not in names:
            names.append(check.name)
    return names


# outputs

def params_rows(design, result, figures):
    rows = []
    for band in result["bands"]:
        rows += [
            (f"band_{band.name}_code", band.code, "BAND[1:0]"),
            (f"band_{band.name}_low", band.low, "C"),
            (f"band_{band.name}_high", band.high, "C"),
            (f"band_{band.name}_bias", band.bias, "VDET - VCM, V"),
            (f"band_{band.name}_cint_units", band.units, "MiM units in C_int"),
            (f"band_{band.name}_cint", band.units * figures["mim"]["nominal"], "F, nominal MiM"),
        ]
    rows += [
        ("mim_unit_w", design["mim_unit_w"], "um"),
        ("mim_unit_l", design["mim_unit_l"], "um"),
        ("mim_unit_c", figures["mim"]["nominal"], "F, nominal"),
    ]
    for mirror in MIRRORS:
        for key, value in mirror_parameters(design, mirror).items():
            rows.append((f"mirror_{mirror}_{key}", value, ""))
        rows.append((f"mirror_{mirror}_cascode_step", design[f"mirror_{mirror}_cascode_step"], "V, |CG - G|"))
    return rows + ramp.params_rows(design, result)


def format_si(value, unit, digits=3):
    return f"{value:.{digits}g} {unit}"


def report(design, result, figures):
    bands = result["bands"]
    mim = figures["mim"]
    lines = [
        "<!-- generated by sizing/column.py from sizing/design.params; edit those and run make sizing-update -->",
        "# Column sizing",
        "",
        "The column works in four temperature bands, which the system selects with BAND[1:0] from the "
        "substrate temperature. The bolometers follow the substrate, so each band sets the bolometer "
        "bias (VDET - VCM), C_int, the ramp's coarse scale and M17's units. "
        "`sizing/column.py` recomputes everything below from `sizing/design.params` and the kit's models, "
        "writes `sizing/column.params`, and fails when an assert misses. `make sizing` runs it in "
        "`make test` and compares its output with the committed files. How the bands and the mirrors "
        "were chosen is in `doc/studies/sizing/README.md`, and how the ramp was in `doc/studies/sizing/ramp.md`.",
        "",
        "## Band table",
        "",
        "| Band | BAND | Substrate (C) | VDET - VCM (V) | Pixel current (uA) | C_int (MiM units) | C_int nominal (pF) | Responsivity, MiM high (mV/nW) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for band in bands:
        low, high = band.edges
        lines.append(f"| {band.name} | {band.code} | {band.low:g} to {band.high:g} | {band.bias:g} | "
                     f"{low['current'] * 1e6:.2f} to {high['current'] * 1e6:.2f} | {band.units} | "
                     f"{band.units * mim['nominal'] * 1e12:.3f} | "
                     f"{low['responsivity']:.3f} to {high['responsivity']:.3f} |")
    lines += [
        "",
        "C_int is the largest whole number of MiM units for which the responsivity at both edges of the "
        f"band stays at {LIMITS['responsivity']} mV/nW or more with the MiM at its high corner. A larger "
        "C_int lowers the noise and the swing, so nothing is gained by a smaller one.",
        "",
        "## Figures at the band edges",
        "",
        "Noise and swing are taken with C_int at its low MiM corner, the responsivity at its high corner. "
        "The mirror terms are the window integral of `.noise` (tt, flicker from 1 Hz to 100 MHz, "
        f"{result['integration'] * 1e6:g} us window) of mirror A, mirror B (the same cell) and mirror C, "
        "each at the pixel current and the edge's temperature.",
        "",
        "| Band edge | R (kOhm) | TCR (1/K) | Supply (uA) | Mirror A or B (mV) | Mirror C (mV) | "
        "Ramp and bolometers (mV) | kT/C of C_int (mV) | Noise (mV) | Uncancelled swing (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for band in bands:
        for edge in band.edges:
            lines.append(f"| {band.name} {edge['temperature']:g} C | {edge['resistance'] / 1e3:.1f} | "
                         f"{edge['tcr']:.4f} | {edge['supply'] * 1e6:.1f} | {edge['noise_n'] * 1e3:.3f} | "
                         f"{edge['noise_p'] * 1e3:.3f} | "
                         f"{math.sqrt(sum(v ** 2 for v in edge['noise_terms'].values())) * 1e3:.3f} | "
                         f"{edge['noise_cint'] * 1e3:.3f} | {edge['noise'] * 1e3:.3f} | {edge['swing'] * 1e3:.1f} |")
    lines += [
        "",
        f"The uncancelled swing is VOUT's rise from the self-heating alone, from the end of the reset to "
        f"the sample, against {output_room(design):.2f} V of room above VCM at {design['vdd_low']:g} V, which "
        f"leaves {design['integrator_headroom']:g} V at the integrator's output until it is designed.",
        "",
        "The ramp and bolometer column is the sum in rms of the terms in the ramp's noise table below.",
        "",
        *ramp.report_lines(design, result, figures),
        "## Mirrors",
        "",
        "| Mirror | Device | Unit w/l (um) | Units a leg | Cascode wc/lc (um) | Threshold sigma a finger (mV) | "
        "gm/Id (1/V) | Ratio per output threshold (1/V) | Pelgrom sigma (%) | Load on G (pF) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    design_point = result["design_point"]
    for mirror, label in (("n", "A and B"), ("p", "C")):
        parameters = mirror_parameters(design, mirror)
        figure = point_figures(figures, design_point)[mirror]
        lines.append(f"| {label} | {parameters['device']} | {parameters['w']}/{parameters['l']} | "
                     f"{parameters['nin']} | {parameters['wc']}/{parameters['lc']} | "
                     f"{figures['sigma'][mirror] * 1e3:.3f} | {figure['gm_id']:.2f} | "
                     f"{abs(figure['shift_out']):.2f} | {result['mismatch'][mirror]:.3f} | "
                     f"{figure['gate'] * 1e12:.2f} |")
    gains = {mirror: abs(point_figures(figures, design_point)[mirror]["shift_out"]) /
             point_figures(figures, design_point)[mirror]["gm_id"] for mirror in MIRRORS}
    lines += [
        "",
        f"The Pelgrom sigma takes the kit's threshold sigma of each finger (its mismatch term of delvto) "
        f"through the ratio's sensitivity to a shift of delvto on every finger of a leg, from an operating "
        f"point at {design_point[0]:g} C and {design_point[1] * 1e6:.2f} uA. The sensitivity is "
        f"{gains['n']:.2f} gm/Id for mirrors A and B and {gains['p']:.2f} gm/Id for mirror C, because the "
        "pfet_01v8_lvt model moves V_SG by less than 1 mV for 1 mV of delvto. The load on G is the main "
        "devices' C_gg, which the amplifier that drives the gate line sees. At the band edges the Pelgrom "
        "sigma reads:",
        "",
        "| Band edge | Mirror A or B (%) | Mirror C (%) |",
        "|---|---|---|",
    ]
    for band in bands:
        for edge in band.edges:
            lines.append(f"| {band.name} {edge['temperature']:g} C | {edge['mismatch_n']:.3f} | "
                         f"{edge['mismatch_p']:.3f} |")
    lines += [
        "",
        "## MiM unit",
        "",
        f"A cap_mim_m3_1 unit of {design['mim_unit_w']:g} x {design['mim_unit_l']:g} um gives "
        f"{mim['nominal'] * 1e15:.1f} fF nominal, {mim['high'] * 1e15:.1f} fF high "
        f"({(mim['high'] / mim['nominal'] - 1) * 100:+.1f} %) and {mim['low'] * 1e15:.1f} fF low "
        f"({(mim['low'] / mim['nominal'] - 1) * 100:+.1f} %).",
        "",
        "## Asserts",
        "",
        "| Assert | Limit | Worst | Where | Margin |",
        "|---|---|---|---|---|",
    ]
    units = {"responsivity": (1, "mV/nW"), "supply": (1e6, "uA"), "noise": (1e3, "mV"), "swing": (1e3, "mV"),
             "mismatch n": (1, "%"), "mismatch p": (1, "%"), **ramp.CHECK_UNITS}
    for name in check_names(result["checks"]):
        check = worst(result["checks"], name)
        scale, unit = units[name]
        sense = "at least" if check.kind == "min" else "at most"
        state = " (listed miss)" if not check.passed and (check.name, check.where) in ramp.LISTED_MISSES else ""
        lines.append(f"| {name} | {sense} {check.limit * scale:.4g} {unit} | {check.value * scale:.4g} {unit} | "
                     f"{check.where} | {check.margin * 100:.1f} %{state} |")
    lines += ["", "A listed miss is an assert that the ramp study shows out of reach with these bands and this "
              "splitter. It is printed and kept in this table, and it does not fail the run. Each is:", ""]
    for (name, where), reason in ramp.LISTED_MISSES.items():
        lines.append(f"- {name}, {where}: {reason}")
    return "\n".join(lines) + "\n"


def failures(checks):
    """Missed asserts that are not listed, and listed misses that now pass or are not found."""
    found = {(check.name, check.where): check for check in checks}
    missed = [check for check in checks
              if not check.passed and (check.name, check.where) not in ramp.LISTED_MISSES]
    for key in ramp.LISTED_MISSES:
        if key not in found:
            missed.append(Check(f"listed miss {key[0]}", f"{key[1]}: no such assert", 0.0, 1.0, "min"))
        elif found[key].passed:
            missed.append(Check(f"listed miss {key[0]}", f"{key[1]}: now passes, take it off the list",
                                0.0, 1.0, "min"))
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.column")
    parser.add_argument("--design", type=Path, default=ROOT / "sizing" / "design.params")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--figures", type=Path, help="also write the kit figures to this file")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")

    try:
        design = load_design(arguments.design)
        figures = kit_figures(design, arguments.out / "runs", arguments.workers)
        record = figures_record(figures)
        result = size(design, figures)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    text = report(design, result, figures)
    (arguments.out / "sizing.md").write_text(text)
    params.write(arguments.out / "column.params", params_rows(design, result, figures),
                 ["generated by sizing/column.py from sizing/design.params; do not edit"])
    if arguments.figures:
        arguments.figures.parent.mkdir(parents=True, exist_ok=True)
        arguments.figures.write_text(figures_text(solved_rows(record, result["ramp_totals"]["gates"])))
    for check in result["checks"]:
        listed = (check.name, check.where) in ramp.LISTED_MISSES
        state = "pass" if check.passed else "MISS" if listed else "FAIL"
        print(f"{state}  {check.name:<14} {check.where:<30} "
              f"{check.value:.5g} against {check.limit:g} ({check.margin * 100:+.1f} %)")
    missed = failures(result["checks"])
    if missed:
        for check in missed:
            if check.name.startswith("listed miss"):
                print(f"FAIL  {check.name} {check.where}", file=sys.stderr)
        print(f"sizing: {len(missed)} asserts missed", file=sys.stderr)
        return 1
    listed = sum(1 for check in result["checks"] if not check.passed)
    print(f"sizing: every assert holds but the {listed} listed misses" if listed else "sizing: every assert holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
