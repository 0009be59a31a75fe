#!/usr/bin/env python3
"""Pair offset sigma over many mismatch seeds, one ngspice run of bench/pair_mc.sp a seed."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BENCH = ROOT / "bench" / "pair_mc.sp"
CELL = "trevet_pair_col"
FIGURE = "offset_mv"
BLOCK = 30
MOST_WORKERS = 3

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VALUE = re.compile(rf"^\s*{FIGURE}\s*=\s*(\S+)\s*$", re.M)
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?$", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|^warning from checkvalid|simulation\(s\) aborted|timestep too small|"
                   r"interrupted due to error", re.I | re.M)


def model_library():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SystemExit(f"offset_seeds: no sky130 model library at {library}")
    return library


def seed_deck(bench, netlist, library, seed):
    """The bench with the kit's tt_mm section, the seed and the given netlist in place of its own lines."""
    lines = bench.splitlines()
    deck, libraries, includes = [lines[0]], 0, 0
    for line in lines[1:]:
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".lib":
            libraries += 1
            deck += [f'.lib "{library}" tt_mm', f".option seed={seed}"]
        elif keyword == ".include":
            includes += 1
            deck.append(f'.include "{netlist}"')
        else:
            deck.append(line)
    if (libraries, includes) != (1, 1):
        raise SystemExit(f"offset_seeds: {BENCH.name} should load one model library and one cell, "
                         f"found {libraries} .lib and {includes} .include lines")
    return "\n".join(deck) + "\n"


def read_log(text):
    error = ERROR.search(text)
    if error:
        raise ValueError(f"ngspice reported: {error.group(0).strip()}")
    values = VALUE.findall(text)
    if len(values) != 1:
        raise ValueError(f"expected {FIGURE} once, found it {len(values)} times")
    if not NUMBER.match(values[0]):
        raise ValueError(f"{FIGURE} reads '{values[0]}', not a number")
    return float(values[0])


def run_seed(folder, text, seed):
    (folder / f"seed_{seed}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"seed_{seed}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"seed_{seed}.log").write_text(log)
    if result.returncode != 0:
        raise ValueError(f"seed {seed}: ngspice exited with {result.returncode}, see {folder}/seed_{seed}.log")
    try:
        return read_log(log)
    except ValueError as reason:
        raise ValueError(f"seed {seed}: {reason}, see {folder}/seed_{seed}.log") from None


def spread(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), mean


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", type=int)
    parser.add_argument("last", type=int)
    parser.add_argument("netlist", type=Path, help=f"SPICE file that holds {CELL}")
    parser.add_argument("--workers", type=int, default=MOST_WORKERS)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "studies" / "pair_offset")
    arguments = parser.parse_args()

    # inputs, checked before any run
    if not 1 <= arguments.first < arguments.last:
        parser.error("FIRST must be at least 1 and LAST above it, a sigma needs two seeds")
    if not 1 <= arguments.workers <= MOST_WORKERS:
        parser.error(f"--workers must be 1 to {MOST_WORKERS}")
    if shutil.which("ngspice") is None:
        raise SystemExit("offset_seeds: ngspice is not on PATH")
    netlist = arguments.netlist.resolve()
    if not netlist.is_file() or not re.search(rf"(?im)^\s*\.subckt\s+{CELL}\b", netlist.read_text()):
        raise SystemExit(f"offset_seeds: no subcircuit {CELL} in {netlist}")
    bench = BENCH.read_text()
    library = model_library()
    seed_deck(bench, netlist, library, arguments.first)

    # ngspice reads .spiceinit from the folder where it starts
    seeds = list(range(arguments.first, arguments.last + 1))
    folder = arguments.out
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    def job(seed):
        return run_seed(folder, seed_deck(bench, netlist, library, seed), seed)

    with ThreadPoolExecutor(min(arguments.workers, len(seeds))) as pool:
        try:
            values = list(pool.map(job, seeds))
        except ValueError as reason:
            pool.shutdown(cancel_futures=True)
            raise SystemExit(f"offset_seeds: {reason}")

    # samples and summary
    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", FIGURE])
        writer.writerows(zip(seeds, values))
    sigma, mean = spread(values)
    print(f"{FIGURE} sigma {sigma:.4f} mean {mean:.4f} over seeds {seeds[0]} to {seeds[-1]}")
    blocks = [spread(values[start:start + BLOCK])[0] for start in range(0, len(values) - BLOCK + 1, BLOCK)]
    if blocks:
        print(f"{FIGURE} blocks of {BLOCK} seeds: " + " ".join(f"{block:.4f}" for block in blocks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
