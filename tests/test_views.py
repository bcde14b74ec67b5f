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

# The pin procedure draws every pin 1 um deep from the edge. A shape that reaches further in than 2 um is a
# run into the core, the shortest of which (rfdc's, 2.4 um) a plain -hide would offer.
EDGE_UM = 2.0

# Magic keeps each layer's spacing to a pin clear of obstruction (1.6 um on met5), so the cover is checked
# from 3 um inside the edge.
COVER_INSET_UM = 3.0

# the core draws on every metal, with the rails on met5
METALS = ("met1", "met2", "met3", "met4", "met5")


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


class Abstract:
    """The boundary, PORT shapes and OBS shapes of the macro eisvogel_core, in um."""

    def __init__(self, text):
        macro = re.search(r"^MACRO eisvogel_core\b(.*?)^END eisvogel_core\b", text, re.S | re.M)
        assert macro, "no MACRO eisvogel_core"
        body = macro[1]
        origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", body, re.M)
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        assert size, "no SIZE"
        # coordinates are kept on the LEF's 1 nm grid, so that a shape at the edge compares equal to it
        x0, y0 = (-float(origin[1]), -float(origin[2])) if origin else (0.0, 0.0)
        self.boundary = tuple(round(value, 3) for value in (x0, y0, x0 + float(size[1]), y0 + float(size[2])))

        self.ports = {}
        for name, pin in re.findall(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", body, re.S | re.M):
            shapes = []
            for port in re.findall(r"^\s*PORT\b(.*?)^\s*END\b", pin, re.S | re.M):
                shapes += self._shapes(port, f"pin {name}")
            self.ports[name] = shapes

        obs = re.search(r"^\s*OBS\b(.*?)^\s*END\b", body, re.S | re.M)
        self.obs = self._shapes(obs[1], "OBS") if obs else []

    @staticmethod
    def _shapes(section, where):
        shapes, layer = [], None
        for statement in section.split(";"):
            words = statement.split()
            if not words:
                continue
            if words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT" and layer and len(words) == 5:
                xa, ya, xb, yb = (round(float(word), 3) for word in words[1:])
                shapes.append((layer, (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))))
            else:
                raise ValueError(f"{where}: cannot read '{statement.strip()}'")
        return shapes

    def pins_off_the_edge(self, edge=EDGE_UM):
        """(pin, layer, rect) for every PORT shape that leaves the boundary, misses it or reaches past edge."""
        left, bottom, right, top = self.boundary
        wrong = []
        for name, shapes in self.ports.items():
            for layer, (xa, ya, xb, yb) in shapes:
                inside = left <= xa and bottom <= ya and xb <= right and yb <= top
                touches = xa == left or ya == bottom or xb == right or yb == top
                shallow = xb <= left + edge or ya >= top - edge or xa >= right - edge or yb <= bottom + edge
                if not (inside and touches and shallow):
                    wrong.append((name, layer, (xa, ya, xb, yb)))
        return wrong

    def uncovered(self, layers=METALS, inset=COVER_INSET_UM):
        """(layer, x, y) of one point for every layer whose OBS leaves part of the inset boundary open."""
        left, bottom, right, top = self.boundary
        area = (left + inset, bottom + inset, right - inset, top - inset)
        gaps = []
        for layer in layers:
            rects = [rect for name, rect in self.obs if name == layer]
            xs = sorted({area[0], area[2], *(min(max(x, area[0]), area[2]) for r in rects for x in (r[0], r[2]))})
            ys = sorted({area[1], area[3], *(min(max(y, area[1]), area[3]) for r in rects for y in (r[1], r[3]))})
            # every cell of the grid that the rectangles' edges make is either wholly covered or wholly open
            centres = [((xa + xb) / 2, (ya + yb) / 2) for xa, xb in zip(xs, xs[1:]) for ya, yb in zip(ys, ys[1:])]
            for x, y in centres:
                if not any(r[0] <= x <= r[2] and r[1] <= y <= r[3] for r in rects):
                    gaps.append((layer, x, y))
                    break
        return gaps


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


def test_lef_pins_are_shapes_at_the_edge():
    assert LEF.is_file(), f"{LEF} is missing: make layout writes it"
    abstract = Abstract(LEF.read_text())
    assert sorted(abstract.ports) == sorted(schematic_ports())
    assert all(abstract.ports.values()), "a pin without a PORT shape"
    assert abstract.pins_off_the_edge() == []


def test_lef_obstruction_covers_the_core():
    assert LEF.is_file(), f"{LEF} is missing: make layout writes it"
    assert Abstract(LEF.read_text()).uncovered() == []


# a 100 x 80 um macro with en on met3 at the right edge, and the core obstructed on every metal
SMALL = """MACRO eisvogel_core
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 80.000 ;
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 99.000 40.000 100.000 40.300 ;
    END
  END en
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 100.000 80.000 ;
      LAYER met2 ;
        RECT 0.000 0.000 100.000 80.000 ;
      LAYER met3 ;
        RECT 0.000 0.000 98.600 80.000 ;
        RECT 98.600 40.700 100.000 80.000 ;
        RECT 98.600 0.000 100.000 39.600 ;
      LAYER met4 ;
        RECT 0.000 0.000 100.000 80.000 ;
      LAYER met5 ;
        RECT 0.000 0.000 100.000 80.000 ;
  END
END eisvogel_core
"""


def test_abstract_reader_on_good_and_bad_abstracts():
    good = Abstract(SMALL)
    assert good.boundary == (0, 0, 100, 80)
    assert good.ports == {"en": [("met3", (99, 40, 100, 40.3))]}
    assert good.pins_off_the_edge() == [] and good.uncovered() == []

    # en's whole run into the middle of the core, as a full LEF gives it
    inner = Abstract(SMALL.replace("RECT 99.000 40.000 100.000 40.300", "RECT 50.000 40.000 100.000 40.300"))
    assert inner.pins_off_the_edge() == [("en", "met3", (50, 40, 100, 40.3))]
    middle = Abstract(SMALL.replace("RECT 99.000 40.000 100.000 40.300", "RECT 50.000 40.000 51.000 40.300"))
    assert [name for name, *_ in middle.pins_off_the_edge()] == ["en"]

    bare = Abstract(re.sub(r"  OBS\n.*?  END\n", "", SMALL, flags=re.S))
    assert bare.obs == [] and [layer for layer, *_ in bare.uncovered()] == list(METALS)

    # met4 obstructed over the top half only, as -hide leaves it without OBS_BBOX
    half = Abstract(SMALL.replace("LAYER met4 ;\n        RECT 0.000 0.000", "LAYER met4 ;\n        RECT 0.000 40.000"))
    assert [layer for layer, *_ in half.uncovered()] == ["met4"]

    # an origin moves the boundary with the shapes
    moved = Abstract(SMALL.replace("ORIGIN 0.000 0.000", "ORIGIN 10.000 0.000"))
    assert moved.boundary == (-10, 0, 90, 80) and moved.pins_off_the_edge() != []
