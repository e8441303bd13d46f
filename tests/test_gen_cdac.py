"""Capacitor DAC netlist"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("gen_cdac", ROOT / "scripts" / "gen_cdac.py")
gen_cdac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_cdac)


def devices(kind):
    return [line.split() for line in gen_cdac.netlist().splitlines() if line.startswith("x") and f"sg13_lv_{kind}" in line]


def width(words):
    return float(next(word for word in words if word.startswith("w="))[2:-1])


def test_units_follow_the_bit_weights():
    text = gen_cdac.netlist()
    for bit in range(10):
        assert len(re.findall(rf"^xc{bit}_\d+ top b{bit} cap_cmim w=1.5u l=1.5u$", text, re.M)) == 2 ** bit
    assert "xcd top bd cap_cmim w=1.5u l=1.5u" in text


def test_each_bit_is_an_inverter_between_the_rails():
    pmos = {words[0]: words for words in devices("pmos")}
    nmos = {words[0]: words for words in devices("nmos")}
    for bit in range(10):
        assert pmos[f"xref{bit}"][1:5] == [f"b{bit}", f"db{bit}", "ref_rail", "vdd"]
        assert nmos[f"xgnd{bit}"][1:5] == [f"b{bit}", f"db{bit}", "gnd_rail", "vss"]
        assert pmos[f"xinv{bit}_p"][1:4] == [f"db{bit}", f"d{bit}", "vdd"]
    assert width(pmos["xref9"]) == 4 and width(nmos["xgnd9"]) == 2
    assert width(pmos["xref8"]) == 2 and width(nmos["xgnd0"]) == 0.15


def test_header_and_footer_follow_ref_en():
    pmos = {words[0]: words for words in devices("pmos")}
    nmos = {words[0]: words for words in devices("nmos")}
    assert pmos["xhead"][1:4] == ["ref_rail", "ref_en_b", "vref"]
    assert nmos["xfoot"][1:4] == ["gnd_rail", "ref_en", "vss"]
    switches_p = sum(width(pmos[f"xref{bit}"]) for bit in range(10))
    switches_n = sum(width(nmos[f"xgnd{bit}"]) for bit in range(10))
    assert width(pmos["xhead"]) == pytest.approx(4 * switches_p)
    assert width(nmos["xfoot"]) == pytest.approx(4 * switches_n)


def test_rail_loads_hang_from_vss():
    # the kit's series resistor on a floating rail stopped the operating point
    text = gen_cdac.netlist()
    assert "xref_rail_wire vss ref_rail cap_cmim" in text
    assert "xgnd_rail_wire vss gnd_rail cap_cmim" in text


def test_every_device_has_junction_areas():
    for words in devices("pmos") + devices("nmos"):
        keys = {word.split("=")[0] for word in words if "=" in word}
        assert {"as", "ad", "ps", "pd"} <= keys, words[0]
    assert len(devices("pmos")) + len(devices("nmos")) == 45
