"""Model cards of the kit written out by section, against the same section through a .lib line."""

from concurrent.futures import ThreadPoolExecutor

import pytest

from sizing import kit
from sizing.params import SizingError
from spice_run import clean, figures, model_library, ngspice

DEVICES = """Vd d 0 1.2
Vg g 0 0.9
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
X2 d g d d sky130_fd_pr__pfet_01v8 W=1 L=0.5
Vr r 0 1.2
Xr r 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=20
Vc c 0 dc 0 ac 1
Xc c 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.control
op
let nfet = i(vd)
let poly = i(vr)
print nfet poly
ac lin 1 1meg 1meg
let mim = abs(imag(i(vc)))
print mim
.endc
.end
"""
NAMES = ("nfet", "poly", "mim")


def fake_kit(tmp_path, monkeypatch, text):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return combined


def test_section_has_whole_paths_and_no_lib_line():
    lines = kit.section_lines("tt")
    assert ".param mismatch_factor=1" in lines
    includes = [line for line in lines if line.startswith(".include")]
    assert any(line.endswith('continuous/models_fet.spice"') for line in includes)
    assert all(line.split('"')[1].startswith("/") for line in includes)
    assert not any(line.startswith(".lib") for line in lines)


def test_nested_section_is_written_out(tmp_path, monkeypatch):
    combined = fake_kit(tmp_path, monkeypatch,
                        ".lib outer\n.param a=1\n.lib inner.spice deep\n.include b.spice\n.endl outer\n")
    (combined / "inner.spice").write_text(".lib deep\n.param c=2\n.include d.spice\n.endl deep\n")
    assert kit.section_lines("outer") == [".param a=1", ".param c=2", f'.include "{combined / "d.spice"}"',
                                              f'.include "{combined / "b.spice"}"']


def test_missing_section_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".lib tt\n.param a=1\n.endl tt\n")
    with pytest.raises(SizingError, match="no section nokit"):
        kit.section_lines("nokit")


@pytest.mark.parametrize("res, cap", [("high", "typ"), ("typ", "low"), ("hot", "hot"), ("low", "nominal")])
def test_passive_corner_must_pair(res, cap):
    with pytest.raises(SizingError, match="passive corner"):
        kit.corner_lines("ss", res, cap)


def test_passive_corner_swaps_every_passive_file():
    text = "\n".join(kit.corner_lines("ss", "high", "high"))
    for part in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                 "res_high__cap_high.spice", "res_high__cap_high__lin.spice"):
        assert part in text, part
    assert "nom" not in text and "typical" not in text


# a second simulation: the same devices through the kit's own .lib line

def run(folder, name, cards):
    status, log = ngspice(folder / name, name, "\n".join([f"model cards {name}", *cards, DEVICES]))
    assert clean(status, log), log
    values = [figures(log, each) for each in NAMES]
    assert all(len(found) == 1 for found in values), log
    return [found[0] for found in values]


def test_written_section_gives_the_kit_library_own_figures(tmp_path):
    # tt with high passives is the kit's own section hh, so the swap is compared too
    jobs = {"tt_lib": [f'.lib "{model_library()}" tt'], "tt_lines": kit.section_lines("tt"),
            "hh_lib": [f'.lib "{model_library()}" hh'], "hh_lines": kit.corner_lines("tt", "high", "high")}
    with ThreadPoolExecutor(2) as pool:
        values = dict(zip(jobs, pool.map(lambda name: run(tmp_path, name, jobs[name]), jobs)))
    assert values["tt_lines"] == values["tt_lib"]
    assert values["hh_lines"] == values["hh_lib"]
    # the passive corner must move the poly and the MiM, and the nfet not at all
    assert values["hh_lib"][0] == values["tt_lib"][0]
    assert abs(values["hh_lib"][1]) < 0.95 * abs(values["tt_lib"][1])
    assert abs(values["hh_lib"][2]) > 1.05 * abs(values["tt_lib"][2])
