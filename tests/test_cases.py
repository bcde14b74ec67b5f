"""Known answers from small ngspice decks in tests/cases, read the way the benches read them."""

import math
import os
import re
import shutil

import numpy as np
import pytest

from conftest import CASES
from eisvogel import measure, post, spice

PAD_LOSS = 10 ** (3.0 / 10)


def _run_case(tmp_path, name, edit=None):
    text = (CASES / name).read_text()
    if edit:
        text = edit(text)
    (tmp_path / name).write_text(text)
    figures, log = spice.run_deck(name, tmp_path, log_name=name.replace(".sp", ".log"))
    return figures, log


def _set_param(name, value):
    def edit(text):
        text, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
        assert count == 1
        return text
    return edit


def _pad_nf(tmp_path, edit=None):
    _run_case(tmp_path, "pad_noise.sp", edit)
    table = measure.read_wrdata(tmp_path / "pad_noise.dat")
    assert table["frequency"][0] <= 2.44e9 <= table["frequency"][-1]
    return measure.noise_figure_db(np.interp(2.44e9, table["frequency"], table["inoise_spectrum"]))


# noise figure

def test_matched_3db_pad_at_290k(tmp_path):
    assert _pad_nf(tmp_path) == pytest.approx(3.0, abs=0.05)


def test_hot_pad_adds_its_excess_noise(tmp_path):
    # F = 1 + (L - 1) T / T0 for a matched pad of loss L at temperature T
    nf = _pad_nf(tmp_path, _set_param("tpad", 116.85))
    assert nf == pytest.approx(10 * math.log10(1 + (PAD_LOSS - 1) * 390.0 / 290.0), abs=0.05)
    assert nf > 3.5


def test_noisy_load_counts_twice(tmp_path):
    # with the load's own noise in, inoise^2 = 8 k T0 rs L, so F = 2 L
    nf = _pad_nf(tmp_path, lambda text: text.replace(" noisy=0", ""))
    assert nf == pytest.approx(10 * math.log10(2 * PAD_LOSS), abs=0.05)


@pytest.mark.xfail(strict=True, reason="ngspice-45 runs the noise of a resistor given temp=16.85 at 16.85 C plus "
                   "tnom (317 K here), so the pad reads 3.39 dB; set source temperatures with dtemp")
def test_pad_with_instance_temperature(tmp_path):
    def instance_temp(text):
        return re.sub(r"dtemp=\{(\w+)-tckt\}", r"temp={\1}", text)
    assert _pad_nf(tmp_path, instance_temp) == pytest.approx(3.0, abs=0.05)


# Touchstone from wrs2p

def test_wrs2p_amplifier(tmp_path):
    # y11 = y22 = 0.5, y21 = 1 and y12 = 0.05 in 50 ohm give S11 = 4/11, S21 = -10/11, S12 = -1/22
    _run_case(tmp_path, "amp_sp.sp")
    network = measure.read_touchstone(tmp_path / "amp_sp.s2p")
    assert network.s[0, 0, 0] == pytest.approx(4 / 11, abs=1e-6)
    assert network.s[0, 1, 0] == pytest.approx(-10 / 11, abs=1e-6)
    assert network.s[0, 0, 1] == pytest.approx(-1 / 22, abs=1e-6)
    k_min, delta_max = measure.stability(network)
    assert k_min == pytest.approx(9.0, rel=1e-5)
    assert delta_max == pytest.approx(1 / 11, rel=1e-5)


def test_wrs2p_reversed_amplifier_fails(tmp_path):
    def reverse(text):
        return text.replace("Gforward p2 0 p1 0", "Gforward p1 0 p2 0").replace("Greverse p1 0 p2 0", "Greverse p2 0 p1 0")
    _run_case(tmp_path, "amp_sp.sp", reverse)
    with pytest.raises(ValueError, match="swapped"):
        measure.stability(measure.read_touchstone(tmp_path / "amp_sp.s2p"))


def test_wrs2p_truncated_fails(tmp_path):
    _run_case(tmp_path, "amp_sp.sp")
    text = (tmp_path / "amp_sp.s2p").read_text()
    (tmp_path / "amp_sp.s2p").write_text(text[: text.rindex("e") - 3])
    with pytest.raises(ValueError):
        measure.read_touchstone(tmp_path / "amp_sp.s2p")


# transient tones

def test_tone_gain_through_pole(tmp_path):
    _run_case(tmp_path, "tone_gain.sp")
    table = measure.read_wrdata(tmp_path / "tone.dat")
    gain = measure.tone_gain_db(table["time"], table["vs"], table["vout"], 2.44e9, cycles=24)
    assert gain == pytest.approx(20 * math.log10(4 / math.sqrt(2)), abs=0.05)


def test_two_tone_cubic(tmp_path, capsys, monkeypatch):
    _run_case(tmp_path, "two_tone_cubic.sp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["iip3"]) == 0
    figures = spice.parse_figures(capsys.readouterr().out)
    # intercept at x = vs / 2 is sqrt(4/3 |a1/a3|), available power x^2 / (2 rs)
    assert figures["iip3_dbm"] == pytest.approx(10 * math.log10(4 / 3 * 5 / 50 / 100 / 1e-3), abs=0.05)
    assert figures["pin_dbm"] == pytest.approx(10 * math.log10(0.02**2 / 400 / 1e-3), abs=0.02)


# loop gain

def test_two_pole_loop_margin(tmp_path, capsys, monkeypatch):
    _run_case(tmp_path, "two_pole_loop.sp")
    for code in (0, 8, 15):
        shutil.copy(tmp_path / "loop.dat", tmp_path / f"loop_c{code}.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 0
    figures = spice.parse_figures(capsys.readouterr().out)

    gain, f1, f2 = 1e4, 100.0, 1e6
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2)), abs=0.3)
