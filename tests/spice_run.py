"""ngspice runs for the bench tests: the kit's library, one batch run a folder, figures from its log."""

import os
import shutil
import subprocess
from pathlib import Path

from sizing.kit import FAILED as ERROR, SPICEINIT, VALUE, section_lines


def model_library():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no sky130 model library at {library}"
    return library


def ngspice(folder, name, text):
    executable = shutil.which("ngspice")
    assert executable is not None, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    return result.returncode, result.stdout + result.stderr


def figures(log, name):
    return [float(number) for key, number in VALUE.findall(log) if key.lower() == name]


def clean(status, log):
    return status == 0 and not ERROR.search(log)


def bench_deck(source, cells, includes, section=None, seed=None):
    """The bench with its .include lines, of which it must hold `includes`, replaced by the given cells,
    and its .lib line by the cards of the kit's library section `section` ("own" for the deck's own
    section), written out because a .lib line costs some 10 s a run, or by none."""
    lines = source.read_text().splitlines()
    kept, libraries, found = [], 0, 0
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            libraries += 1
            if section:
                kept += section_lines(words[-1] if section == "own" else section)
            if seed:
                kept.append(f".option seed={seed}")
        elif keyword == ".include":
            found += 1
        else:
            kept.append(line)
    assert (libraries, found) == (1, includes), \
        f"{source.name} no longer loads one model library and {includes} cell files"
    return "\n".join([lines[0], *(f'.include "{path}"' for path in cells), *kept]) + "\n"
