"""The kit's model cards for one section of the combined library, written out line by line.

ngspice reads every section's files behind a `.lib FILE SECTION` line, about 10 s a run,
while the same section written out as its own .param and .include lines loads in under
half a second and gives the same models."""

import re

from sizing import kit
from sizing.params import SizingError

PASSIVE_CORNERS = ("typ", "low", "high")


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text)
    if not found:
        raise SizingError(f"no section {name} in {path}")
    for line in found.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f'.include "{path.parent / words[1]}"'
        elif line.startswith("."):
            yield line


def section_lines(name):
    """The section's cards with whole paths, as a list of lines."""
    return list(_section(kit.kit_root() / "sky130.lib.spice", name))


def corner_lines(process, res="typ", cap="typ"):
    """The process section with its passive corner swapped in. The combined library pairs
    its resistor and MiM corners with tt devices only, so for ss or ff with res or cap low
    or high the process section's passive parameter files are replaced."""
    if res not in PASSIVE_CORNERS or cap not in PASSIVE_CORNERS or (res == "typ") != (cap == "typ"):
        raise SizingError(f"passive corner res {res}, cap {cap}: both typ, or both low or high")
    lines = section_lines(process)
    if res == "typ":
        return lines
    text = "\n".join(lines)
    if "res_nom" not in text or "cap_nom" not in text or "res_typical__cap_typical" not in text:
        raise SizingError(f"section {process} names no passive corner to swap")
    text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
    text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")
