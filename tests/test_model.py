import math

import numpy as np
import pytest

from eisvogel import benches, model, spice

W = 2 * math.pi * model.F_CARRIER
QUIET = dict(s1=0.0, s2=0.0, c12=0j)


def transconductor(gm, g_out, g_in=0.0):
    return model.TwoPort(np.array([[g_in, 0], [gm, g_out]]), **QUIET)


def follower(g):
    # output current g (v2 - v1) into port 2
    return model.TwoPort(np.array([[0, 0], [-g, g]]), **QUIET)


def simple_blocks(gm_by_code=None, r_lg=10.0, noise=None, wires=None, z_dcb=-1e-6j):
    gm_by_code = gm_by_code or {0: 5e-3, 15: 5e-3}
    pair = {code: model.PairAtCode(noise.get(code) if noise else transconductor(gm, 1e-3, 1e-3),
                                   i_pair=1e-4 * math.exp(0.1 * code), i_well=0.0)
            for code, gm in gm_by_code.items()}
    return model.Blocks(temp_c=27.0, pair=pair, gm2=transconductor(10e-3, 2e-3), buf=follower(5e-3),
                        z_lg=complex(r_lg, 0), z_l3=1e-6 + 0j, z_ld=1e12 + 0j,
                        i_legs={0: 1.2e-3, 15: 1.2e-3}, z_dcb=z_dcb, wire_f=wires or {})


def closed_form_gain(gm, r_lg=10.0, wires=None):
    wires = wires or {}
    y_source = 1 / (50 + r_lg)
    gate = y_source / (y_source + 1e-3)
    inter = -gm * gate / 1e-3
    tank = -10e-3 * inter / 2e-3
    load = 1j * W * (model.LOAD_F + wires.get("out", 0.0))
    out = 5e-3 * tank / (5e-3 + load)
    return 20 * math.log10(abs(out) / 0.5)


def test_gain_follows_the_cascade():
    chain = model.Model(simple_blocks())
    assert chain.gain_db(8) == pytest.approx(closed_form_gain(5e-3), abs=1e-3)


def test_wire_load_at_out_adds_to_the_load():
    wires = {"out": 50e-15, "pw": 1e-12}
    chain = model.Model(simple_blocks(wires=wires))
    assert chain.gain_db(8) == pytest.approx(closed_form_gain(5e-3, wires=wires), abs=1e-3)


def test_dc_block_in_series_with_lg():
    # the DC block's reactance cancels as much of Lg's: the chain sees only Lg's loss
    plain = model.Model(simple_blocks(r_lg=10.0))
    blocks = simple_blocks(r_lg=10.0, z_dcb=-150j)
    blocks.z_lg = complex(10.0, 150.0)
    tuned = model.Model(blocks)
    assert tuned.gain_db(8) == pytest.approx(plain.gain_db(8), abs=1e-6)
    assert tuned.noise_factor(8) == pytest.approx(plain.noise_factor(8), rel=1e-6)


def test_dc_block_shunts_load_their_nodes_as_wires_do():
    # the plates' load to the substrate at either side acts as a wire load on that net
    farad_in, farad_out = 60e-15, 6e-15
    wired = model.Model(simple_blocks(wires={"rfin": farad_in, "rfdc": farad_out}))
    blocks = simple_blocks()
    blocks.y_dcb_in = 1j * W * farad_in
    blocks.y_dcb_out = 1j * W * farad_out
    shunted = model.Model(blocks)
    assert shunted.gain_db(8) == pytest.approx(wired.gain_db(8), abs=1e-9)
    assert shunted.noise_factor(8) == pytest.approx(wired.noise_factor(8), rel=1e-9)
    assert shunted.gain_db(8) != pytest.approx(model.Model(simple_blocks()).gain_db(8), abs=1e-4)


def test_wire_load_at_rfin_divides_the_source():
    farad = 1e-12
    chain = model.Model(simple_blocks(wires={"rfin": farad}))
    # Thevenin of the source with the shunt: Vs / (1 + j w C Rs) behind Rs / (1 + j w C Rs)
    divider = 1 / (1 + 1j * W * farad * 50)
    y_source = 1 / (50 * divider + 10.0)
    gate = divider * y_source / (y_source + 1e-3)
    inter = -5e-3 * gate / 1e-3
    tank = -10e-3 * inter / 2e-3
    out = 5e-3 * tank / (5e-3 + 1j * W * model.LOAD_F)
    assert chain.gain_db(8) == pytest.approx(20 * math.log10(abs(out) / 0.5), abs=1e-3)


def test_noise_factor_of_a_lossy_gate_inductor_alone():
    chain = model.Model(simple_blocks(r_lg=20.0))
    expected = 1 + 20.0 * (27.0 + 273.15) / (50 * model.T0_KELVIN)
    assert chain.noise_factor(8) == pytest.approx(expected, rel=1e-6)


def test_pair_noise_counts_by_its_transimpedance():
    s2 = 4 * model.BOLTZMANN * 300 * 5e-3
    noisy = model.TwoPort(np.array([[1e-3, 0], [5e-3, 1e-3]]), 0.0, s2, 0j)
    chain = model.Model(simple_blocks(noise={0: noisy, 15: noisy}, r_lg=1e-6))
    parts = chain.noise_parts(8)
    # the drain noise current sees the same load as the signal current gm v(gate)
    gate_per_volt = (1 / 50) / (1 / 50 + 1e-3)
    referred = s2 / (5e-3 * gate_per_volt) ** 2
    assert parts["pair"] / parts["source"] == pytest.approx(referred / (4 * model.BOLTZMANN * 290 * 50), rel=1e-6)


def test_correlated_noise_adds_with_its_sign():
    base = dict(y=np.array([[1e-3, 0], [5e-3, 1e-3]]), s1=1e-22, s2=1e-22)
    plus = model.Model(simple_blocks(noise={c: model.TwoPort(c12=+0.9e-22, **base) for c in (0, 15)}))
    minus = model.Model(simple_blocks(noise={c: model.TwoPort(c12=-0.9e-22, **base) for c in (0, 15)}))
    high, low = minus.noise_parts(8)["pair"], plus.noise_parts(8)["pair"]
    # gate and drain currents reach out with opposite signs, so a negative C12 adds
    assert high > 2 * low > 0


def test_pair_is_interpolated_between_codes():
    chain = model.Model(simple_blocks({0: 2e-3, 8: 4e-3, 15: 6e-3}))
    assert chain.pair(4).two_port.y[1, 0] == pytest.approx(3e-3)
    # currents are log-linear in the code
    assert chain.pair(4).i_pair == pytest.approx(1e-4 * math.exp(0.4))
    assert chain.idd_ma(4) == pytest.approx((1.2e-3 + 1e-4 * math.exp(0.4)) * 1e3)


def test_a_one_code_shift_moves_the_gain():
    chain = model.Model(simple_blocks({0: 2e-3, 15: 6e-3}))
    assert chain.shifted(1).gain_db(8) - chain.gain_db(8) > 0.1
    assert chain.shifted(1).gain_db(8) == pytest.approx(chain.gain_db(9))


def test_a_code_outside_the_measured_ones_is_refused():
    with pytest.raises(ValueError):
        model._interpolate([4, 12], [1.0, 2.0], 13)


def test_a_two_port_needs_two_by_two():
    with pytest.raises(ValueError):
        model.TwoPort(np.eye(3), **QUIET)


def test_trim_yield_without_spread_keeps_every_draw():
    chain = model.Model(simple_blocks({0: 5e-3, 15: 5e-3}))
    percent, before, after = benches.trim_yield(chain, np.zeros((5, 3)), draws=50)
    assert percent == 100.0
    assert np.allclose(after, after[0])
    assert abs(after[0] / 1.40 - 1) < 0.1


def test_trim_yield_falls_when_the_legs_move_past_the_reach():
    chain = model.Model(simple_blocks())
    samples = np.array([[0.6e-3, 0, 0], [0.6e-3, 0, 0], [0.6e-3, 0, 0]])
    percent, _, after = benches.trim_yield(chain, samples, draws=20)
    assert percent == 0.0
    assert after.min() > 1.54


def test_trim_yield_repeats_with_its_seed():
    chain = model.Model(simple_blocks())
    rng = np.random.default_rng(1)
    samples = np.column_stack([rng.normal(0, 20e-6, 8), rng.normal(0, 0.1, 8), rng.normal(0, 0.1, 8)])
    first = benches.trim_yield(chain, samples, draws=40)
    second = benches.trim_yield(chain, samples, draws=40)
    assert first[0] == second[0]
    assert np.array_equal(first[2], second[2])
    assert first[1].std() > first[2].std()


def test_top_parts_reads_inductors_and_wire_loads():
    text = """.subckt parts rfin out vdd vss
XLg rfin gate ind_q8 l=9.4n
XLd vdd tank ind_q8 l=9n
* a comment line
Cw_tank tank vss 15f
Cw_more tank vss 5f
.ends parts
"""
    inductors, wires = spice.top_parts(text, "parts")
    assert inductors == pytest.approx({"lg": 9.4e-9, "ld": 9e-9})
    assert wires == pytest.approx({"tank": 20e-15})


def test_top_parts_refuses_a_wire_load_off_vss():
    with pytest.raises(ValueError):
        spice.top_parts(".subckt parts a vdd vss\nCw a vdd 1f\n.ends\n", "parts")


@pytest.mark.parametrize("text, value", [("9.4n", 9.4e-9), ("15f", 15e-15), ("2.5meg", 2.5e6),
                                         ("10u", 1e-5), ("1e-3", 1e-3), ("3", 3.0), ("4.7kohm", 4.7e3)])
def test_spice_number(text, value):
    assert spice.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_words():
    with pytest.raises(ValueError):
        spice.spice_number("l=9n")
