import pytest

from eisvogel import wiring

SCHEMATIC = wiring.schematic_text()

CORE = """* eisvogel_core, extracted by Magic
.subckt eisvogel_core rfin rfdc gate stage1 inter tank out iref en b3 b2 b1 b0 vdd vss
C0 gate vss 30f
C1 gate xopen_xin_tail 2f
C2 pw vss 120f
C3 xopen_tap pw 4f
C4 xopen_ib_gm2 vdd 500f
C5 rfdc vss 9f
C6 xopen_ib_in vss 70f
X0 xopen_ib_buf xopen_ib_dac xopen_ib_amp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends
"""
LEAVES = {
    "rf_dcblock": ".subckt rf_dcblock rfin out\nC0 out untied_substrate 8f\n.ends\n",
    "lna_in": ".subckt lna_in in out pw ib en vdd vss\nC0 in vss 25f\nC1 in pw 1f\nC2 ib vss 2f\n.ends\n",
    "lna_gm2": ".subckt lna_gm2 in out ib vdd vss\nC0 ib vss 10f\n.ends\n",
    "lna_buf": ".subckt lna_buf in out ib vdd vss\n.ends\n",
    "fbb_amp": ".subckt fbb_amp inp inn out ib en vdd vss\nC0 inn vss 19f\n.ends\n",
}


def test_wire_loads_less_the_extracted_leaves():
    loads = wiring.wire_loads(CORE, LEAVES, SCHEMATIC)
    assert loads["gate"] == pytest.approx(32e-15 - 26e-15)
    assert loads["ib_gm2"] == pytest.approx(500e-15 - 10e-15)
    assert loads["tap"] == pytest.approx(4e-15)
    assert loads["inn"] == pytest.approx(19e-15)
    # pw: the core's 124 fF, less lna_in's 1 fF and the 19 fF moved to fbb_amp's inn
    assert loads["pw"] == pytest.approx(104e-15)
    assert loads["rfdc"] == pytest.approx(1e-15)
    assert loads["out"] == 0.0
    # ib_in: the core's route less lna_in's own 2 fF on ib
    assert loads["ib_in"] == pytest.approx(68e-15)


def test_wire_loads_refuse_leaves_above_the_core():
    leaves = dict(LEAVES, lna_in=".subckt lna_in in out pw ib en vdd vss\nC0 in vss 90f\n.ends\n")
    with pytest.raises(ValueError):
        wiring.wire_loads(CORE, leaves, SCHEMATIC)


def test_wire_loads_refuse_a_net_missing_from_the_core():
    # the core's extraction names the DAC's tap otherwise, so the tap's load can't be read
    with pytest.raises(ValueError, match="xopen_tap"):
        wiring.wire_loads(CORE.replace("xopen_tap", "xopen_xdac_tap"), LEAVES, SCHEMATIC)


def test_text_keeps_the_port_order():
    ports = ["gate", "pw", "vss"]
    text = wiring.text(ports, {"gate": 6e-15, "pw": 0.0}, "commit abc")
    assert ".subckt eisvogel_wiring gate pw vss" in text
    assert "Cw_gate gate vss 6f" in text and "Cw_pw" not in text
