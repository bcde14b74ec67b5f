import math

import numpy as np
import pytest
import skrf

from conftest import write_wrdata
from eisvogel import measure

K_BOLTZMANN = 1.380649e-23


# wrdata reader

def test_wrdata_round_trip(tmp_path):
    path = write_wrdata(tmp_path / "a.dat", {"frequency": [1e9, 2e9], "out_re": [0.5, -0.25], "out_im": [1e-3, 2e-3]})
    table = measure.read_wrdata(path)
    assert list(table) == ["frequency", "out_re", "out_im"]
    assert table["out_re"].tolist() == [0.5, -0.25]


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.dat")


@pytest.mark.parametrize("text", [
    "",
    "   \n\n",
    " time            v(out)\n",
    " 0.0 1.0\n 1.0 2.0\n",
    " time v(out)\n 0.0 1.0\n 1.0\n",
    " time v(out)\n 0.0 1.0\n 1.0 2.0e\n",
    " time v(out)\n 0.0 1.0\n 1.0 abc\n",
    " time v(out)\n 0.0 1.0 3.0\n",
    " time v(out)\n 0.0 nan\n",
    " time time\n 0.0 1.0\n",
    " time v(out)\n 0.0 1.0\n 1.0 2.2",
])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


# noise figure

def test_noise_figure_known_factors():
    four_ktr = 4 * K_BOLTZMANN * 290 * 50
    assert measure.noise_figure_db(math.sqrt(four_ktr)) == pytest.approx(0.0, abs=1e-9)
    assert measure.noise_figure_db(math.sqrt(2 * four_ktr)) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert measure.noise_figure_db(math.sqrt(4 * K_BOLTZMANN * 290 * 100 * 4), rs=100) == pytest.approx(6.0206, abs=1e-4)


def test_noise_figure_array():
    density = np.sqrt(4 * K_BOLTZMANN * 290 * 50 * np.array([1.0, 10.0]))
    assert measure.noise_figure_db(density) == pytest.approx([0.0, 10.0])


@pytest.mark.parametrize("bad", [0.0, -1e-9, math.nan, math.inf, [1e-9, 0.0], []])
def test_noise_figure_bad_input(bad):
    with pytest.raises(ValueError):
        measure.noise_figure_db(bad)


# input match

def test_s11_from_zin_sign():
    assert measure.s11_from_zin(50) == pytest.approx(0)
    assert measure.s11_from_zin(100) == pytest.approx(1 / 3)
    assert measure.s11_from_zin(25) == pytest.approx(-1 / 3)
    assert measure.s11_from_zin(75, z0=75) == pytest.approx(0)


def _zin(gamma, z0=50.0):
    return z0 * (1 + gamma) / (1 - gamma)


def test_s11_max_at_upper_edge():
    freq = np.arange(2.30e9, 2.6001e9, 0.03e9)
    gamma = 0.1 + 0.4 * (freq - 2.30e9) / 0.30e9
    assert measure.s11_max_db(freq, _zin(gamma)) == pytest.approx(20 * math.log10(0.34), abs=1e-6)


def test_s11_max_at_lower_edge():
    freq = np.arange(2.30e9, 2.6001e9, 0.03e9)
    gamma = 0.5 - 0.4 * (freq - 2.30e9) / 0.30e9
    assert measure.s11_max_db(freq, _zin(gamma)) == pytest.approx(20 * math.log10(0.5 - 0.4 / 3), abs=1e-6)


def test_s11_max_inside():
    freq = np.linspace(2.3e9, 2.6e9, 31)
    gamma = np.where(np.isclose(freq, 2.44e9), 0.6, 0.2) * np.exp(1j * freq / 1e9)
    assert measure.s11_max_db(freq, _zin(gamma)) == pytest.approx(20 * math.log10(0.6), abs=1e-6)


@pytest.mark.parametrize("freq", [
    np.linspace(2.41e9, 2.6e9, 21),
    np.linspace(2.3e9, 2.47e9, 21),
    np.array([2.3e9, 2.45e9, 2.6e9]),
    np.array([2.3e9, 2.45e9, 2.44e9, 2.6e9]),
])
def test_s11_max_bad_sweep(freq):
    with pytest.raises(ValueError):
        measure.s11_max_db(freq, np.full(freq.size, 60.0))


# stability

FREQ = np.linspace(0.1e9, 10e9, 100)


def _amplifier(s11, s21, s12, s22, freq=FREQ):
    s = np.zeros((freq.size, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)


def test_stability_known_two_port(tmp_path):
    # y11 = y22 = 0.5, y21 = 1, y12 = 0.05 gives these by hand, with K = 9 and Delta = 1/11
    network = _amplifier(4 / 11, -10 / 11, -1 / 22, 4 / 11)
    network.write_touchstone(str(tmp_path / "amp"))
    k_min, delta_max = measure.stability(measure.read_touchstone(tmp_path / "amp.s2p"))
    assert k_min == pytest.approx(9.0, rel=1e-6)
    assert delta_max == pytest.approx(1 / 11, rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_stability_picks_worst_in_both_orders(rising):
    a = np.linspace(0, 4 / 11, FREQ.size)
    a = a if rising else a[::-1]
    k_min, delta_max = measure.stability(_amplifier(a, -10 / 11, -1 / 22, a))
    assert k_min == pytest.approx(9.0, rel=1e-6)
    assert delta_max == pytest.approx(1 / 11, rel=1e-6)


def test_stability_swapped_ports(tmp_path):
    network = _amplifier(4 / 11, -1 / 22, -10 / 11, 4 / 11)
    network.write_touchstone(str(tmp_path / "swapped"))
    with pytest.raises(ValueError, match="swapped"):
        measure.stability(measure.read_touchstone(tmp_path / "swapped.s2p"))


def test_stability_refuses_reciprocal_pad():
    half = 1 / math.sqrt(2)
    with pytest.raises(ValueError):
        measure.stability(_amplifier(0, half, half, 0))


@pytest.mark.parametrize("freq", [np.linspace(0.2e9, 10e9, 50), np.linspace(0.1e9, 5e9, 50)])
def test_stability_short_sweep(freq):
    with pytest.raises(ValueError, match="cover"):
        measure.stability(_amplifier(4 / 11, -10 / 11, -1 / 22, 4 / 11, freq))


def test_touchstone_truncated_mid_line(tmp_path):
    _amplifier(4 / 11, -10 / 11, -1 / 22, 4 / 11).write_touchstone(str(tmp_path / "amp"))
    text = (tmp_path / "amp.s2p").read_text()
    (tmp_path / "cut.s2p").write_text(text[: len(text) - 60])
    with pytest.raises(ValueError, match="truncated"):
        measure.read_touchstone(tmp_path / "cut.s2p")


def test_touchstone_truncated_at_line(tmp_path):
    _amplifier(4 / 11, -10 / 11, -1 / 22, 4 / 11).write_touchstone(str(tmp_path / "amp"))
    lines = (tmp_path / "amp.s2p").read_text().splitlines()
    (tmp_path / "cut.s2p").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError, match="cover"):
        measure.stability(measure.read_touchstone(tmp_path / "cut.s2p"))


def test_touchstone_no_data(tmp_path):
    (tmp_path / "empty.s2p").write_text("! nothing\n# Hz S RI R 50\n")
    with pytest.raises(ValueError):
        measure.read_touchstone(tmp_path / "empty.s2p")


# tone gain

def _jittered_time(stop, step, seed=1):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(stop / step)))
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_tone_gain_known():
    f = 2.44e9
    t = _jittered_time(30e-9, 4e-12)
    vs = 0.02 * np.cos(2 * np.pi * f * t)
    # output settles in, with a second tone that sits on whole cycles of the window
    envelope = np.where(t < 10e-9, 0.2, 1.0)
    vout = envelope * 4 * 0.01 * np.cos(2 * np.pi * f * t + 1.0) + 0.01 * np.sin(2 * np.pi * 2 * f * t)
    assert measure.tone_gain_db(t, vs, vout, f, cycles=40) == pytest.approx(20 * math.log10(4), abs=0.01)


def test_tone_gain_short_record():
    t = np.linspace(0, 5e-9, 2000)
    with pytest.raises(ValueError, match="shorter"):
        measure.tone_gain_db(t, np.cos(2 * np.pi * 2.44e9 * t), np.cos(2 * np.pi * 2.44e9 * t), 2.44e9, cycles=40)


# two-tone IIP3

F1, F2, WINDOW = 2.435e9, 2.445e9, 200e-9


def _two_tone_source(emf=0.02, step=2e-12):
    t = _jittered_time(260e-9, step)
    return t, emf * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t + 0.7))


@pytest.mark.parametrize("a3", [-50.0, 50.0])
def test_iip3_pure_cubic(a3):
    # y = a1 x + a3 x^3 with x = vs / 2, the voltage at a matched port. Its intercept is
    # x = sqrt(4/3 |a1/a3|), an EMF of twice that and so A^2 / (8 rs) = x^2 / (2 rs) available.
    a1, rs = 5.0, 50.0
    t, vs = _two_tone_source()
    x = vs / 2
    result = measure.two_tone(t, vs, a1 * x + a3 * x**3, WINDOW, rs)

    intercept = math.sqrt(4 / 3 * abs(a1 / a3))
    assert result.iip3_dbm == pytest.approx(10 * math.log10(intercept**2 / (2 * rs) / 1e-3), abs=0.05)
    assert result.pin_dbm == pytest.approx(10 * math.log10(0.02**2 / (8 * rs) / 1e-3), abs=0.01)
    assert result.f1_hz == pytest.approx(F1)
    assert result.f2_hz == pytest.approx(F2)


@pytest.mark.parametrize("lower, upper", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_iip3_takes_worse_side(lower, upper):
    t, vs = _two_tone_source(step=5e-12)
    vout = (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t)
            + lower * np.cos(2 * np.pi * (2 * F1 - F2) * t) + upper * np.cos(2 * np.pi * (2 * F2 - F1) * t))
    result = measure.two_tone(t, vs, vout, WINDOW)
    assert result.iip3_low_dbm == pytest.approx(result.pin_dbm - 10 * math.log10(lower), abs=0.02)
    assert result.iip3_high_dbm == pytest.approx(result.pin_dbm - 10 * math.log10(upper), abs=0.02)
    assert result.iip3_dbm == pytest.approx(result.pin_dbm + 20, abs=0.02)
    assert measure.two_tone_iip3_dbm(t, vs, vout, WINDOW) == result.iip3_dbm


def test_iip3_one_tone_fails():
    t = _jittered_time(260e-9, 5e-12)
    vs = 0.02 * np.cos(2 * np.pi * F1 * t)
    with pytest.raises(ValueError, match="two tones"):
        measure.two_tone(t, vs, 3 * vs, WINDOW)


def test_iip3_off_bin_tones_fail():
    t = _jittered_time(260e-9, 5e-12)
    vs = np.cos(2 * np.pi * 2.4351e9 * t) + np.cos(2 * np.pi * 2.4453e9 * t)
    with pytest.raises(ValueError, match="whole cycles"):
        measure.two_tone(t, vs, vs, WINDOW)


def test_iip3_short_record():
    t, vs = _two_tone_source()
    keep = t < 150e-9
    with pytest.raises(ValueError, match="shorter"):
        measure.two_tone(t[keep], vs[keep], vs[keep], WINDOW)


# phase margin

def _two_pole(freq, gain=1e4, f1=100.0, f2=1e6, sign=1):
    return sign * gain / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def test_phase_margin_two_pole():
    gain, f1, f2 = 1e4, 100.0, 1e6
    freq = np.logspace(0, 9, 451)
    loop = _two_pole(freq, gain, f1, f2)

    # |T| = 1 solves x^2 / (f1 f2)^2 + x (1/f1^2 + 1/f2^2) + 1 - A^2 = 0 for x = f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))

    pm, found = measure.phase_margin(freq, loop.real, loop.imag)
    assert found == pytest.approx(ugf, rel=0.01)
    assert pm == pytest.approx(margin, abs=0.3)
    assert 50 < margin < 55


@pytest.mark.parametrize("freq, gain", [(np.logspace(0, 9, 451), 0.5), (np.logspace(0, 4, 201), 1e4)])
def test_phase_margin_no_crossing(freq, gain):
    loop = _two_pole(freq, gain)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, loop.real, loop.imag)


def test_phase_margin_negative_loop():
    freq = np.logspace(0, 9, 451)
    loop = _two_pole(freq, sign=-1)
    with pytest.raises(ValueError, match="sign"):
        measure.phase_margin(freq, loop.real, loop.imag)


def test_phase_margin_second_crossing():
    # a narrow bump near 30 MHz lifts the loop gain through 1 again
    freq = np.logspace(0, 9, 451)
    loop = _two_pole(freq) * (1 + 3000 * np.exp(-(np.log10(freq / 3e7) / 0.05) ** 2))
    with pytest.raises(ValueError, match="again"):
        measure.phase_margin(freq, loop.real, loop.imag)


def test_phase_margin_broken_phase():
    # a jump of two turns near the crossing, as a mis-pivoted solve left it
    freq = np.logspace(0, 9, 451)
    loop = _two_pole(freq) * np.exp(-1j * np.pi * 4 * (freq > 1e4) * np.minimum(freq / 1e5, 1))
    with pytest.raises(ValueError, match="continuous"):
        measure.phase_margin(freq, loop.real, loop.imag)


# settling and peak

TAU = 1e-6


def test_settle_rising_exponential():
    t = np.linspace(0, 20 * TAU, 20001)
    assert measure.settle_time(t, 1 - np.exp(-t / TAU)) == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_settle_falling_exponential_with_offset_start():
    t = np.linspace(5e-6, 5e-6 + 20 * TAU, 20001)
    y = 1.0 + 0.5 * np.exp(-(t - t[0]) / TAU)
    assert measure.settle_time(t, y) == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_settle_looser_band_is_earlier():
    t = np.linspace(0, 20 * TAU, 20001)
    assert measure.settle_time(t, 1 - np.exp(-t / TAU), tol=0.1) == pytest.approx(TAU * math.log(10), rel=2e-3)


def test_settle_ramp_fails():
    t = np.linspace(0, 1e-5, 1001)
    with pytest.raises(ValueError, match="settling"):
        measure.settle_time(t, t / t[-1])


def test_settle_record_too_short_fails():
    t = np.linspace(0, 4.5 * TAU, 4501)
    with pytest.raises(ValueError, match="settling"):
        measure.settle_time(t, 1 - np.exp(-t / TAU))


@pytest.mark.parametrize("y", [np.full(11, 0.3), np.array([0.0] * 5 + [math.nan] + [1.0] * 5)])
def test_settle_bad_signal(y):
    with pytest.raises(ValueError):
        measure.settle_time(np.linspace(0, 1, 11), y)


def test_time_under_falling_exponential():
    t = np.linspace(2e-6, 2e-6 + 20 * TAU, 20001)
    y = 1e-3 * np.exp(-(t - t[0]) / TAU)
    assert measure.time_under(t, y, 1e-6) == pytest.approx(TAU * math.log(1000), rel=2e-3)
    assert measure.time_under(t, -y, 1e-6) == pytest.approx(TAU * math.log(1000), rel=2e-3)
    assert measure.time_under(t, y, 2e-3) == 0.0


def test_time_under_never_or_too_short_fails():
    t = np.linspace(0, 20 * TAU, 20001)
    with pytest.raises(ValueError, match="never under"):
        measure.time_under(t, 2e-6 + 1e-3 * np.exp(-t / TAU), 1e-6)
    with pytest.raises(ValueError, match="twice"):
        measure.time_under(t, 1e-3 * np.exp(-t / (2 * TAU)), 1e-6)


def test_peak():
    assert measure.peak([0.1, 0.45, -0.7, 0.3]) == 0.45
    with pytest.raises(ValueError):
        measure.peak([])


# noise contributions

def _raw(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


# Output densities whose squares are 1 (source), 2 (MN1, with its .id part), 0.5 (Rf) and 0.5 (M2), of 4 in all.
NAMES = ["frequency", "onoise_spectrum", "onoise_rs", "onoise_rs_thermal", "onoise.m.x1.xin.xmn1.mn",
         "onoise.m.x1.xin.xmn1.mn.id", "onoise_r.x1.xin.xrf.x0.rbody", "onoise.m.x1.xgm2.xm2.mn"]
ROW = [2.44e9, 2.0, 1.0, 1.0, math.sqrt(2), math.sqrt(2), math.sqrt(0.5), math.sqrt(0.5)]
GROUPS = [("pair", "x1.xin.xm"), ("rf", "x1.xin.xrf"), ("gm2", "x1.xgm2."), ("rest", "")]


def test_raw_round_trip(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(_raw(NAMES, [ROW, [2.45e9] + ROW[1:]]))
    vectors = measure.read_raw_ascii(path)
    assert list(vectors) == NAMES
    assert vectors["frequency"].tolist() == [2.44e9, 2.45e9]
    assert vectors["onoise_rs"][1] == 1.0


def test_noise_parts_known():
    vectors = {name: np.array([value]) for name, value in zip(NAMES, ROW)}
    factor, parts = measure.noise_parts(vectors, "rs", GROUPS)
    assert factor == pytest.approx(4.0)
    assert parts == pytest.approx({"pair": 2.0, "rf": 0.5, "gm2": 0.5, "rest": 0.0})


def test_noise_parts_first_group_wins():
    vectors = {name: np.array([value]) for name, value in zip(NAMES, ROW)}
    _, parts = measure.noise_parts(vectors, "rs", [("all", "x1."), ("pair", "x1.xin.xm")])
    assert parts == pytest.approx({"all": 3.0, "pair": 0.0})


def test_noise_parts_missing_contribution_fails():
    vectors = {name: np.array([value]) for name, value in zip(NAMES, ROW) if "xgm2" not in name}
    with pytest.raises(ValueError, match="add up"):
        measure.noise_parts(vectors, "rs", GROUPS)


def test_noise_parts_no_source_or_group_fails():
    vectors = {name: np.array([value]) for name, value in zip(NAMES, ROW)}
    with pytest.raises(ValueError, match="source"):
        measure.noise_parts(vectors, "rsource", GROUPS)
    with pytest.raises(ValueError, match="no group"):
        measure.noise_parts(vectors, "rs", GROUPS[:2])


@pytest.mark.parametrize("edit", [
    lambda text: text.rstrip("\n")[:-4],
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    lambda text: text.replace("\t2\tonoise_rs\t", "\t7\tonoise_rs\t"),
    lambda text: text.replace("Values:\n", ""),
    lambda text: text.replace("1.000000000000000e+00", "1.0e+0x", 1),
    lambda text: text.replace("Variables:\n", "Vars:\n"),
])
def test_raw_garbled(tmp_path, edit):
    path = tmp_path / "noise.raw"
    path.write_text(edit(_raw(NAMES, [ROW])))
    with pytest.raises(ValueError):
        measure.read_raw_ascii(path)


# compression

def _tanh_compression_amplitude():
    """EMF amplitude A at which tanh(A sin) has a fundamental 1 dB below A, from the describing function."""
    from scipy import integrate, optimize

    def fundamental(amplitude):
        value, _ = integrate.quad(lambda theta: math.tanh(amplitude * math.sin(theta)) * math.sin(theta), 0, math.pi)
        return 2 / math.pi * value

    return optimize.brentq(lambda amplitude: fundamental(amplitude) / amplitude - 10 ** (-1 / 20), 0.1, 3)


def _stepped_tone(levels_dbm, stage, f=2.44e9, step=8e-9, dt=2e-12):
    """A record of a tone stepped through the levels (available dBm from 50 ohm) and a memoryless stage."""
    count = round(step / dt)
    t = np.arange(len(levels_dbm) * count + 1) * dt
    amplitude = np.array([math.sqrt(8 * 50 * 10 ** (level / 10) * 1e-3) for level in levels_dbm])
    envelope = amplitude[np.minimum(np.arange(t.size) // count, len(levels_dbm) - 1)]
    vs = envelope * np.sin(2 * np.pi * f * t)
    ends = step * np.arange(1, len(levels_dbm) + 1)
    return t, vs, stage(vs), ends


def test_step_gains_linear_stage():
    levels = [-60, -50, -40]
    t, vs, vout, ends = _stepped_tone(levels, lambda vs: 3 * vs)
    measured, gains = measure.step_gains(t, vs, vout, 2.44e9, ends, 16)
    assert measured == pytest.approx(levels, abs=1e-3)
    assert gains == pytest.approx([20 * math.log10(6)] * 3, abs=1e-6)


def test_p1db_tanh_stage_known_point():
    # gain 2 g / scale = 20 (26 dB) from the EMF's half, compressing like tanh
    scale = 0.05
    expected = 10 * math.log10((scale * _tanh_compression_amplitude()) ** 2 / (8 * 50) / 1e-3)
    levels = [-60, -50, -40, -32, -28, -26, -25.5, -25, -24.5, -24, -22, -18]
    t, vs, vout, ends = _stepped_tone(levels, lambda vs: 0.5 * np.tanh(vs / scale))
    measured, gains = measure.step_gains(t, vs, vout, 2.44e9, ends, 16)
    assert gains[0] == pytest.approx(20 * math.log10(20), abs=1e-3)
    assert measure.p1db_dbm(measured, gains) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("reverse", [False, True])
def test_p1db_unequal_steps_either_order(reverse):
    # a gain that falls 1 dB at exactly -30 dBm, linear in dB between the levels
    levels = [-70, -60, -45, -34, -31, -27, -25]
    gains = [20, 20, 19.9, 19.4, 19.1, 18.5, 18]
    expected = -31 + (19.1 - 19) / (19.1 - 18.5) * 4
    order = slice(None, None, -1) if reverse else slice(None)
    assert measure.p1db_dbm(levels[order], gains[order]) == pytest.approx(expected, abs=1e-9)


def test_p1db_never_compresses_fails():
    with pytest.raises(ValueError, match="never falls"):
        measure.p1db_dbm([-60, -50, -40, -30], [20, 20, 19.8, 19.5])


def test_p1db_not_small_signal_at_the_bottom_fails():
    with pytest.raises(ValueError, match="small-signal"):
        measure.p1db_dbm([-40, -35, -30, -25], [20, 19.6, 19, 18])


def test_p1db_repeated_level_fails():
    with pytest.raises(ValueError, match="same level"):
        measure.p1db_dbm([-60, -50, -50, -40], [20, 20, 20, 18])


def test_step_outside_record_fails():
    t, vs, vout, ends = _stepped_tone([-60, -50], lambda vs: vs)
    with pytest.raises(ValueError, match="outside"):
        measure.step_gains(t, vs, vout, 2.44e9, list(ends) + [ends[-1] + 8e-9], 16)


def test_p1db_bench_missing_record_fails(tmp_path):
    from eisvogel import benches
    with pytest.raises(FileNotFoundError):
        benches.p1db_figures(tmp_path)
