"""The core's Verilog stub and LEF abstract against its schematic's ports."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from eisvogel import spice

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "ip" / "eisvogel_core.v"
LEF = ROOT / "build" / "layout" / "eisvogel_core.lef"
INPUTS = {"en", "b3", "b2", "b1", "b0"}


def schematic_ports():
    return spice.subckt_ports((ROOT / "ip" / "eisvogel.spice").read_text(), "eisvogel_core")


def stub_ports(tmp_path):
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on the path")
    dump = tmp_path / "stub.json"
    subprocess.run(["yosys", "-q", "-p", f"read_verilog -sv {STUB}; write_json {dump}"], check=True, timeout=120)
    module = json.loads(dump.read_text())["modules"]["eisvogel_core"]
    assert module["attributes"].get("blackbox"), "the stub must be a blackbox"
    return [(name, port["direction"]) for name, port in module["ports"].items()]


def lef_pins(text):
    """{pin: (DIRECTION, USE)} of the macro eisvogel_core."""
    macro = re.search(r"^MACRO eisvogel_core\b(.*?)^END eisvogel_core\b", text, re.S | re.M)
    assert macro, "no MACRO eisvogel_core"
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", macro[1], re.S | re.M):
        direction = re.search(r"DIRECTION (\w+)", body)
        use = re.search(r"USE (\w+)", body)
        pins[name] = (direction[1] if direction else "", use[1] if use else "SIGNAL")
    return pins


def test_stub_ports_are_the_schematic_ports(tmp_path):
    ports = stub_ports(tmp_path)
    assert [name for name, _ in ports] == schematic_ports()
    assert {name: direction for name, direction in ports} == {
        name: "input" if name in INPUTS else "inout" for name in schematic_ports()}


def test_lef_pins_are_the_schematic_ports():
    assert LEF.is_file(), f"{LEF} is missing: make layout writes it"
    pins = lef_pins(LEF.read_text())
    assert sorted(pins) == sorted(schematic_ports())
    for name, (direction, use) in pins.items():
        assert direction == ("INPUT" if name in INPUTS else "INOUT"), name
        assert use == {"vdd": "POWER", "vss": "GROUND"}.get(name, "SIGNAL" if name in INPUTS else "ANALOG"), name


def test_lef_reader_takes_every_pin():
    text = """MACRO eisvogel_core
  CLASS BLOCK ;
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0 0 1 1 ;
    END
  END en
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
  END vdd
  OBS
  END
END eisvogel_core
"""
    assert lef_pins(text) == {"en": ("INPUT", "SIGNAL"), "vdd": ("INOUT", "POWER")}
