import pytest

from eisvogel import spice

LOG = """
Circuit: * bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 59
idd                 =  -1.821989e-04 from=  1.000000e-08 to=  2.000000e-08
gain_db = 12.5
code = 8
nf_db = 1.2e-3
"""


def test_parse_figures():
    assert spice.parse_figures(LOG) == {"idd": -1.821989e-04, "gain_db": 12.5, "code": 8.0, "nf_db": 1.2e-3}


def test_parse_figures_last_value_wins():
    assert spice.parse_figures("code = 4\ncode = 12\n") == {"code": 12.0}


@pytest.mark.parametrize("line", ["gain_db = ", "gain_db = failed", "gain_db = nan", "k_min = inf", "x = 1.2.3"])
def test_parse_figures_no_number(line):
    with pytest.raises(ValueError):
        spice.parse_figures(LOG + line + "\n")


# batch runs

def _run(tmp_path, control, netlist="V1 a 0 dc 1\nR1 a 0 1k\n"):
    (tmp_path / "deck.sp").write_text(f"* test deck\n{netlist}.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    return spice.run_deck("deck.sp", tmp_path, log_name="deck.log")


def test_run_deck_figures(tmp_path):
    figures, log = _run(tmp_path, 'op\nlet i = -i(V1)\necho "i_ma = $&i"\nprint i')
    assert figures["i_ma"] == pytest.approx(1e-3)
    assert figures["i"] == pytest.approx(1e-3)
    assert (tmp_path / "deck.log").read_text() == log


@pytest.mark.parametrize("control", [
    "tran 1n 10n\nmeas tran never when v(a)=5 rise=1",
    "op\nprint v(nosuch)",
    "op\nlet x = v(nosuch)",
    'echo "x = $&nothing"',
    "nosuchcommand",
    "tran 1n 10n\nquit 3",
])
def test_run_deck_failures(tmp_path, control):
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, control)


def test_run_deck_missing_include(tmp_path):
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, "op", '.include "/nonexistent/models.spice"\nV1 a 0 dc 1\nR1 a 0 1k\n')


def test_run_deck_missing_deck(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck("none.sp", tmp_path)


def test_run_deck_timeout(tmp_path):
    (tmp_path / "slow.sp").write_text("* slow\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n"
                                      ".control\nset num_threads=1\ntran 1p 10m\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run_deck("slow.sp", tmp_path, timeout=2)


# composed decks

BODY = """* rf bench
.include ip/lna_in.spice
.include "ip/eisvogel.spice"
.param code=8
.param fc=2.44g
X1 rfin out iref b3 b2 b1 b0 vdd 0 eisvogel
.end
"""


def test_compose(tmp_path):
    body = tmp_path / "rf.sp"
    body.write_text(BODY)
    text = spice.compose(body, "/run/header.spice", "/run/cells.spice", tmp_path,
                         params={"code": 11}, overrides={"temp": 27, "vdd": 1.2})
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:4] == ['.include "/run/header.spice"', ".temp 27", ".param vdd=1.2"]
    assert lines[4:7] == ['.include "/run/cells.spice"', f'.include "{tmp_path.resolve()}/ip/ind_q8.spice"',
                          f'.include "{tmp_path.resolve()}/ip/eisvogel.spice"']
    assert lines[7:] == [".param code=11", ".param fc=2.44g", "X1 rfin out iref b3 b2 b1 b0 vdd 0 eisvogel", ".end"]
    assert "* rf bench" not in text


@pytest.mark.parametrize("body, params", [
    (BODY, {"gain": 1}),
    (BODY + ".param code=4\n", {"code": 1}),
    (BODY.replace(".param code=8", ".param code=8 fc2=1g"), {"code": 1}),
])
def test_compose_bad_params(tmp_path, body, params):
    (tmp_path / "rf.sp").write_text(body)
    with pytest.raises(ValueError):
        spice.compose(tmp_path / "rf.sp", "/h", "/n", tmp_path, params=params)


def test_compose_fills(tmp_path):
    (tmp_path / "rf.sp").write_text(BODY.replace(".end", ".save {{probes}}\n.end"))
    text = spice.compose(tmp_path / "rf.sp", "/h", "/n", tmp_path, fills={"probes": "v(a) v(b)"})
    assert ".save v(a) v(b)" in text.splitlines()


@pytest.mark.parametrize("body, fills", [
    (BODY.replace(".end", ".save {{probes}}\n.end"), {}),
    (BODY.replace(".end", ".save {{probes}}\n.end"), {"probe": "v(a)"}),
    (BODY, {"probes": "v(a)"}),
])
def test_compose_bad_fills(tmp_path, body, fills):
    (tmp_path / "rf.sp").write_text(body)
    with pytest.raises(ValueError):
        spice.compose(tmp_path / "rf.sp", "/h", "/n", tmp_path, fills=fills)


# device lookup, schematic and extracted

SCHEMATIC = """.subckt lna_in in out pw vdd vss
XMN1 out g vss pw sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=24
XMP1 out g vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48
.ends lna_in
.subckt lna_gm2 in out ib vdd vss
XMN1 cas g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends lna_gm2
"""
EXTRACTED = """* lna_in, extracted by Magic
.subckt lna_in in out pw vdd vss
X0 vdd g out vdd sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 out g vss pw sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X8 vss g out pw sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X9 vss vss vss pw sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
Cw0 g in 1.8e-13
.ends
"""
LVT = "sky130_fd_pr__nfet_01v8_lvt"


def test_device_currents_schematic():
    probes = spice.device_currents(SCHEMATIC, "lna_in", "xdut.xin", LVT, "g", "out")
    assert probes == [f"@m.xdut.xin.xmn1.m{LVT}[id]"]


def test_device_currents_extracted_fingers_both_ways():
    probes = spice.device_currents(EXTRACTED, "lna_in", "xdut.xin", LVT, "g", "out")
    assert probes == [f"@m.xdut.xin.x6.m{LVT}[id]", f"@m.xdut.xin.x8.m{LVT}[id]"]


@pytest.mark.parametrize("cell, model, gate, drain", [
    ("lna_buf", LVT, "g", "out"),
    ("lna_in", LVT, "g2", "out"),
    ("lna_in", LVT, "g", "cas"),
    ("lna_in", "sky130_fd_pr__nfet_01v8", "g", "out"),
])
def test_device_currents_none_found(cell, model, gate, drain):
    with pytest.raises(ValueError):
        spice.device_currents(SCHEMATIC, cell, "xdut.xin", model, gate, drain)


# the core, as a hierarchy of leaves and as Magic's flat extraction

CORE_SCHEMATIC = """.subckt core_open rfin gate stage1 pw inn vdd vss
Xin gate stage1 pw vdd vss lna_in
Xgm2 stage1 tank ib vdd vss lna_gm2
Xamp inn pw
+ vss amp
.ends core_open
.subckt core rfin gate stage1 vdd vss
Xopen rfin gate stage1 pw pw vdd vss core_open
.ends core
.subckt amp inn out vss
.ends amp
""" + SCHEMATIC
# two levels flattened: nets below the top take the instance names, x1/n as x1_n
CORE_FLAT = """* core, extracted by Magic
.subckt core rfin gate stage1 vdd vss
X0 stage1 gate vss pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25
X1 vss gate stage1 pw sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25
X2 stage1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
X3 xopen_tank xopen_xgm2_g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X4 xopen_xgm2_cas xopen_xgm2_g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
C0 gate vss 2f
.ends
"""


@pytest.mark.parametrize("path, net, flat", [
    (("xopen", "xin"), "g", "xopen_xin_g"),
    (("xopen", "xin"), "in", "gate"),
    (("xopen", "xin"), "pw", "pw"),
    (("xopen", "xgm2"), "out", "xopen_tank"),
    (("xopen", "xamp"), "inn", "pw"),
    (("xopen",), "ib", "xopen_ib"),
])
def test_flat_net(path, net, flat):
    assert spice.flat_net(CORE_SCHEMATIC, "core", path, net) == flat


def test_net_probe_hierarchy_and_flat():
    assert spice.net_probe(SCHEMATIC, CORE_SCHEMATIC, "core", "xdut.xcore", ("xopen",), "ib") == "xdut.xcore.xopen.ib"
    assert spice.net_probe(CORE_FLAT, CORE_SCHEMATIC, "core", "xdut.xcore", ("xopen",), "ib") == "xdut.xcore.xopen_ib"
    assert spice.net_probe(CORE_FLAT, CORE_SCHEMATIC, "core", "xdut.xcore", ("xopen", "xin"), "out") == "xdut.xcore.stage1"


def test_branch_currents_in_the_leaf():
    probes = spice.branch_currents(SCHEMATIC, CORE_SCHEMATIC, "core", "xdut.xcore", ("xopen", "xin"), LVT, "g", "out")
    assert probes == [f"@m.xdut.xcore.xopen.xin.xmn1.m{LVT}[id]"]


def test_branch_currents_in_a_flat_core():
    pair = spice.branch_currents(CORE_FLAT, CORE_SCHEMATIC, "core", "xdut.xcore", ("xopen", "xin"), LVT, "in", "out")
    assert pair == [f"@m.xdut.xcore.x0.m{LVT}[id]", f"@m.xdut.xcore.x1.m{LVT}[id]"]
    gm2 = spice.branch_currents(CORE_FLAT, CORE_SCHEMATIC, "core", "xdut.xcore", ("xopen", "xgm2"), LVT, "g2", "cas")
    assert gm2 == [f"@m.xdut.xcore.x4.m{LVT}[id]"]


@pytest.mark.parametrize("netlist, path", [
    ("* nothing\n", ("xopen", "xin")),
    (CORE_FLAT, ("xopen", "xnone")),
    (CORE_FLAT, ("xopen", "xamp")),
])
def test_branch_currents_refuses(netlist, path):
    with pytest.raises(ValueError):
        spice.branch_currents(netlist, CORE_SCHEMATIC, "core", "xdut.xcore", path, LVT, "in", "out")


def test_compose_leaves_out_what_the_netlist_holds_drawn(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "eisvogel.spice").write_text(CORE_SCHEMATIC)
    (tmp_path / "cells.spice").write_text(CORE_FLAT)
    (tmp_path / "rf.sp").write_text(BODY)
    text = spice.compose(tmp_path / "rf.sp", "/run/header.spice", tmp_path / "cells.spice", tmp_path)
    assert ".subckt core_open" in text and ".subckt lna_in" in text
    assert ".subckt core " not in text and "Xopen rfin" not in text
    assert f'ip/eisvogel.spice"' not in text


def test_composed_deck_runs(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "ind_q8.spice").write_text("* stub\n")
    (tmp_path / "ip" / "eisvogel.spice").write_text("* stub\n")
    (tmp_path / "header.spice").write_text(".temp 0\n.param vdd=1.0\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "body.sp").write_text("* body\n.include ip/ind_q8.spice\n.param rload=1k\nV1 a 0 dc {vdd}\nR1 a 0 {rload}\n"
                                      ".control\nset num_threads=1\nop\nlet i = -i(V1)\necho \"i_ma = $&i\"\n.endc\n.end\n")
    text = spice.compose(tmp_path / "body.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                         params={"rload": "2k"}, overrides={"temp": 27, "vdd": 1.2})
    (tmp_path / "run.sp").write_text(text)
    figures, _ = spice.run_deck("run.sp", tmp_path)
    assert figures["i_ma"] == pytest.approx(0.6e-3)


# shared library

DIVIDER = "* divider\n.param rtop=1k\nV1 top 0 dc 1\nR1 top mid {rtop}\nR2 mid 0 1k\n.end\n"


def test_session_steps_a_parameter(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    session = spice.Session()
    session.source(tmp_path / "divider.sp")
    session.command("op")
    assert session.vector("mid")[0] == pytest.approx(0.5)

    session.command("alterparam rtop=3k")
    session.command("reset")
    session.command("op")
    assert session.vector("v(mid)")[0] == pytest.approx(0.25)
    session.command('echo "ratio = 0.25"')
    assert spice.parse_figures(session.log)["ratio"] == 0.25


def test_session_errors(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    session = spice.Session()
    session.source(tmp_path / "divider.sp")
    session.command("op")
    with pytest.raises(spice.SpiceError):
        session.command("nosuchcommand")
    with pytest.raises(spice.SpiceError):
        session.command("print v(nosuch)")
    with pytest.raises(spice.SpiceError):
        session.vector("nosuch")
    with pytest.raises(spice.SpiceError):
        session.source(tmp_path / "none.sp")
