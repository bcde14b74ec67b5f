import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_wrdata
from eisvogel import post

TAU = 1e-6
SLEEP_TAU = 0.3e-6


def _loop_file(folder, code, gain, f2):
    freq = np.logspace(0, 9, 451)
    loop = gain / ((1 + 1j * freq / 100) * (1 + 1j * freq / f2))
    write_wrdata(folder / f"loop_c{code}.dat", {"frequency": freq, "lg_re": loop.real, "lg_im": loop.imag})


def _startup_file(folder, code, tau_idd, tau_vpw, vpw_final):
    t = np.linspace(0, 40 * TAU, 4001)
    idd = 1.4e-3 * (1 - np.exp(-t / tau_idd))
    vpw = vpw_final * (1 - np.exp(-t / tau_vpw)) + 0.05 * np.exp(-((t - 2 * TAU) / (0.3 * TAU)) ** 2)
    write_wrdata(folder / f"startup_c{code}.dat", {"time": t, "idd": idd, "vpw": vpw})


def _run(folder, kind, capsys):
    os.environ["SIGNOFF_DIR"] = str(folder)
    status = post.main([kind])
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, out.err


@pytest.fixture(autouse=True)
def _keep_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


@pytest.mark.parametrize("worst", [0, 15])
def test_loop_worst_margin_and_fastest_ugf(tmp_path, capsys, worst):
    # a lower second pole lowers the margin; a higher dc gain raises the ugf
    for code in (0, 8, 15):
        _loop_file(tmp_path, code, gain=3e4 if code == 8 else 1e4, f2=0.3e6 if code == worst else 3e6)
    status, figures, _ = _run(tmp_path, "loop", capsys)
    assert status == 0
    others = [code for code in (0, 15) if code != worst]
    assert figures["pm_deg"] == figures[f"pm_deg_c{worst}"] < figures[f"pm_deg_c{others[0]}"]
    assert figures["ugf_mhz"] == figures["ugf_mhz_c8"] > figures["ugf_mhz_c0"]
    assert 0.5 < figures["ugf_mhz_c0"] < 1.5


def test_loop_missing_code_fails(tmp_path, capsys):
    for code in (0, 8):
        _loop_file(tmp_path, code, 1e4, 3e6)
    status, _, err = _run(tmp_path, "loop", capsys)
    assert status != 0 and "loop_c15.dat" in err


def test_loop_without_crossing_fails(tmp_path, capsys):
    for code in (0, 8, 15):
        _loop_file(tmp_path, code, 0.5 if code == 8 else 1e4, 3e6)
    assert _run(tmp_path, "loop", capsys)[0] != 0


@pytest.mark.parametrize("slow_signal, slow_code", [("idd", 0), ("vpw", 15), ("idd", 15), ("vpw", 0)])
def test_startup_slowest_and_highest(tmp_path, capsys, slow_signal, slow_code):
    high_code = 15 - slow_code
    for code in (0, 8, 15):
        slow = 3 * TAU if code == slow_code else TAU
        taus = (slow, TAU) if slow_signal == "idd" else (TAU, slow)
        _startup_file(tmp_path, code, *taus, vpw_final=0.4 if code == high_code else 0.2)
    status, figures, _ = _run(tmp_path, "startup", capsys)
    assert status == 0
    assert figures["settle_us"] == figures[f"settle_us_c{slow_code}"]
    assert figures["settle_us"] == pytest.approx(3 * math.log(100), rel=0.01)
    assert figures["settle_us_c8"] == pytest.approx(math.log(100), rel=0.01)
    assert figures["vpw_peak_v"] == figures[f"vpw_peak_v_c{high_code}"] == pytest.approx(0.4, abs=1e-3)


def test_startup_overshoot_above_final(tmp_path, capsys):
    # a 30 mV bump at 10 us, long after code 8 has settled at 0.2 V
    for code in (0, 8, 15):
        _startup_file(tmp_path, code, TAU, TAU, 0.2)
    t, idd, vpw = (post.measure.read_wrdata(tmp_path / "startup_c8.dat")[name] for name in ("time", "idd", "vpw"))
    vpw = vpw + 0.03 * np.exp(-((t - 10 * TAU) / (0.3 * TAU)) ** 2)
    write_wrdata(tmp_path / "startup_c8.dat", {"time": t, "idd": idd, "vpw": vpw})
    status, figures, _ = _run(tmp_path, "startup", capsys)
    assert status == 0
    assert figures["vpw_overshoot_mv"] == figures["vpw_overshoot_mv_c8"] == pytest.approx(30, abs=0.01)
    assert figures["vpw_peak_v"] == pytest.approx(0.23, abs=1e-4)


def test_startup_without_overshoot(tmp_path, capsys):
    t = np.linspace(0, 40 * TAU, 4001)
    for code, final in ((0, 0.025), (8, 0.225), (15, 0.4)):
        write_wrdata(tmp_path / f"startup_c{code}.dat",
                     {"time": t, "idd": 1.4e-3 * (1 - np.exp(-t / TAU)), "vpw": final * (1 - np.exp(-t / TAU))})
    status, figures, _ = _run(tmp_path, "startup", capsys)
    assert status == 0
    assert figures["vpw_overshoot_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["vpw_peak_v"] == pytest.approx(0.4)


def test_startup_garbled_fails(tmp_path, capsys):
    for code in (0, 8, 15):
        _startup_file(tmp_path, code, TAU, TAU, 0.2)
    (tmp_path / "startup_c15.dat").write_text(" time idd vpw\n 0 1e-3 oops\n")
    status, figures, err = _run(tmp_path, "startup", capsys)
    assert status != 0 and figures == {} and "startup_c15.dat" in err


def test_startup_unsettled_fails(tmp_path, capsys):
    for code in (0, 8, 15):
        _startup_file(tmp_path, code, TAU, 15 * TAU if code == 0 else TAU, 0.2)
    assert _run(tmp_path, "startup", capsys)[0] != 0


def test_iip3_figures(tmp_path, capsys):
    t = np.linspace(0, 260e-9, 130001)
    vs = 0.02 * (np.cos(2 * np.pi * 2.435e9 * t) + np.cos(2 * np.pi * 2.445e9 * t))
    x = vs / 2
    write_wrdata(tmp_path / "iip3.dat", {"time": t, "vs": vs, "vout": 5 * x - 50 * x**3})
    status, figures, _ = _run(tmp_path, "iip3", capsys)
    assert status == 0
    assert figures["iip3_dbm"] == pytest.approx(10 * math.log10(4 / 3 * 0.1 / 100 / 1e-3), abs=0.05)
    assert figures["pin_dbm"] == pytest.approx(-30, abs=0.01)
    assert (figures["f1_mhz"], figures["f2_mhz"]) == (2435, 2445)


def test_iip3_wrong_columns_fail(tmp_path, capsys):
    write_wrdata(tmp_path / "iip3.dat", {"time": [0, 1], "v(vs)": [0, 1], "vout": [0, 1]})
    status, _, err = _run(tmp_path, "iip3", capsys)
    assert status != 0 and "vs" in err


def _sleep_file(folder, code, tau=SLEEP_TAU, floor_a=0.0, dip_mv=0.0, end_s=11e-6, pins=None):
    """A sleep record: 1.4 mA and the tap until en falls, then a first-order fall of both to floor_a and 0 V,
    with a dip of the p-well 5 us after the edge, and the code pins."""
    start = post.WAKE_SLEEP_EN_S
    t = np.linspace(0, end_s, int(round(end_s / 5e-9)) + 1)
    fall = np.where(t > start, np.exp(-np.clip(t - start, 0, None) / tau), 1)
    vpw = 0.025 * (code + 1) * fall - dip_mv * 1e-3 * np.exp(-((t - start - 5e-6) / 0.05e-6) ** 2)
    idd = floor_a + (1.4e-3 - floor_a) * fall
    spelt = np.full_like(t, code if pins is None else pins)
    write_wrdata(folder / f"wake_sleep_c{code}.dat",
                 {"time": t, "idd": idd, "vpw": vpw, "pins": spelt, "pin_off": np.zeros_like(t)})


def _wake_files(folder, tau=TAU, pins=None, pin_off=0.0, bump_mv=0.0):
    """Wake records at codes 0, 8 and 15: a first-order rise after each case's start, optionally a bump
    on the p-well 20 us after the reference returns, and the code pins as the deck records them; and the
    sleep records at codes 0 and 15."""
    for code in post.SLEEP_CODES:
        _sleep_file(folder, code)
    starts = {**post.WAKE_EN_S, "iref": post.WAKE_IREF_BACK_S}
    for code in (0, 8, 15):
        final = 0.025 * (code + 1)
        for case, start in starts.items():
            t = np.linspace(0, start + 40e-6, 8001)
            rise = np.where(t > start, 1 - np.exp(-np.clip(t - start, 0, None) / tau), 0)
            vpw = final * rise
            if case == "iref":
                vpw = vpw + bump_mv * 1e-3 * np.exp(-((t - start - 20e-6) / (0.5e-6)) ** 2)
            write_wrdata(folder / f"wake_{case}_c{code}.dat",
                         {"time": t, "idd": 1.4e-3 * rise, "vpw": vpw,
                          "pins": np.full_like(t, code if pins is None else pins.get(code, code)),
                          "pin_off": np.full_like(t, pin_off)})


def test_wake_slowest_case_and_overshoot(tmp_path, capsys):
    _wake_files(tmp_path, tau=2 * TAU, bump_mv=5)
    status, figures, _ = _run(tmp_path, "wake", capsys)
    assert status == 0
    assert figures["wake_us"] == pytest.approx(2 * math.log(100), rel=0.02)
    assert figures["pw_overshoot_mv"] == pytest.approx(5, abs=0.01)
    assert figures["pw_final_v_steady_c8"] == pytest.approx(0.225, abs=1e-4)


def test_wake_pins_spelling_another_code_fail(tmp_path, capsys):
    # three pins at a third, two thirds and four thirds of vdd spell 12 at code 8
    _wake_files(tmp_path, pins={8: 12.0})
    status, figures, err = _run(tmp_path, "wake", capsys)
    assert status != 0 and figures == {} and "not code 8" in err


def test_wake_pins_off_the_rails_fail(tmp_path, capsys):
    _wake_files(tmp_path, pin_off=0.2)
    assert _run(tmp_path, "wake", capsys)[0] != 0


def test_wake_missing_pin_columns_fail(tmp_path, capsys):
    _wake_files(tmp_path)
    table = post.measure.read_wrdata(tmp_path / "wake_steady_c15.dat")
    write_wrdata(tmp_path / "wake_steady_c15.dat", {name: table[name] for name in ("time", "idd", "vpw")})
    status, _, err = _run(tmp_path, "wake", capsys)
    assert status != 0 and "pins" in err


# The current falls from 1.4 mA, so it is under 1 uA after tau ln(1400).
def test_sleep_known_answer(tmp_path, capsys):
    _wake_files(tmp_path)
    _sleep_file(tmp_path, 0, tau=0.5e-6, dip_mv=4)
    status, figures, _ = _run(tmp_path, "wake", capsys)
    assert status == 0
    assert figures["sleep_us_c0"] == pytest.approx(0.5 * math.log(1400), rel=0.01)
    assert figures["sleep_us_c15"] == pytest.approx(0.3 * math.log(1400), rel=0.01)
    assert figures["sleep_us"] == figures["sleep_us_c0"]
    assert figures["pw_min_v_c0"] == pytest.approx(-0.004, abs=2e-4)
    assert figures["pw_min_v"] == figures["pw_min_v_c0"]
    assert figures["pw_min_v_c15"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("slow_code", [0, 15])
def test_sleep_slowest_code_and_lowest_well(tmp_path, capsys, slow_code):
    _wake_files(tmp_path)
    for code in post.SLEEP_CODES:
        slow = code == slow_code
        _sleep_file(tmp_path, code, tau=2 * SLEEP_TAU if slow else SLEEP_TAU, dip_mv=6 if slow else 2)
    status, figures, _ = _run(tmp_path, "wake", capsys)
    assert status == 0
    fast_code = 15 - slow_code
    assert figures["sleep_us"] == figures[f"sleep_us_c{slow_code}"] > figures[f"sleep_us_c{fast_code}"]
    assert figures["sleep_us"] == pytest.approx(0.6 * math.log(1400), rel=0.01)
    assert figures["pw_min_v"] == figures[f"pw_min_v_c{slow_code}"] < figures[f"pw_min_v_c{fast_code}"]


def test_sleep_counts_current_back_into_the_supply(tmp_path, capsys):
    # 2 uA flowing back into vdd 3 us after the edge keeps the macro awake until it is gone
    _wake_files(tmp_path)
    table = post.measure.read_wrdata(tmp_path / "wake_sleep_c15.dat")
    t, idd = table["time"], table["idd"]
    table["idd"] = idd - 2e-6 * np.exp(-((t - 4e-6) / 0.1e-6) ** 2)
    write_wrdata(tmp_path / "wake_sleep_c15.dat", table)
    status, figures, _ = _run(tmp_path, "wake", capsys)
    assert status == 0
    assert 3.0 < figures["sleep_us"] == figures["sleep_us_c15"] < 3.2


def test_sleep_current_never_under_1ua_fails(tmp_path, capsys):
    _wake_files(tmp_path)
    _sleep_file(tmp_path, 15, floor_a=1.5e-6)
    status, figures, err = _run(tmp_path, "wake", capsys)
    assert status != 0 and figures == {} and "wake_sleep_c15.dat" in err and "never under" in err


def test_sleep_record_too_short_fails(tmp_path, capsys):
    # under 1 uA 7.2 us after the edge, with 3 us of record left to show that it stays there
    _wake_files(tmp_path)
    _sleep_file(tmp_path, 15, tau=7.2e-6 / math.log(1400))
    status, _, err = _run(tmp_path, "wake", capsys)
    assert status != 0 and "wake_sleep_c15.dat" in err and "twice" in err


def test_sleep_unsettled_before_the_edge_fails(tmp_path, capsys):
    _wake_files(tmp_path)
    table = post.measure.read_wrdata(tmp_path / "wake_sleep_c0.dat")
    t, idd = table["time"], table["idd"]
    table["idd"] = np.where(t <= post.WAKE_SLEEP_EN_S, idd * (1 - 0.5 * np.exp(-t / 0.2e-6)), idd)
    write_wrdata(tmp_path / "wake_sleep_c0.dat", table)
    status, _, err = _run(tmp_path, "wake", capsys)
    assert status != 0 and "wake_sleep_c0.dat" in err and "settled" in err


def test_sleep_record_of_the_other_code_fails(tmp_path, capsys):
    _wake_files(tmp_path)
    _sleep_file(tmp_path, 15, pins=0)
    status, figures, err = _run(tmp_path, "wake", capsys)
    assert status != 0 and figures == {} and "not code 15" in err


def test_sleep_missing_record_fails(tmp_path, capsys):
    _wake_files(tmp_path)
    (tmp_path / "wake_sleep_c15.dat").unlink()
    status, figures, err = _run(tmp_path, "wake", capsys)
    assert status != 0 and figures == {} and "wake_sleep_c15.dat" in err


@pytest.mark.parametrize("text", [" time idd vpw\n 0 1.4e-3 oops\n", " time idd\n 0 1.4e-3\n 1e-6 1.4e-3\n",
                                  " time idd vpw\n 0 1.4e-3 0.4\n 1e-6 1.4e-3"])
def test_sleep_garbled_record_fails(tmp_path, capsys, text):
    _wake_files(tmp_path)
    (tmp_path / "wake_sleep_c0.dat").write_text(text)
    status, figures, err = _run(tmp_path, "wake", capsys)
    assert status != 0 and figures == {} and "wake_sleep_c0.dat" in err


def test_missing_or_unset_folder(tmp_path, capsys):
    assert post.main(["loop"]) != 0
    assert _run(tmp_path / "none", "loop", capsys)[0] != 0
    assert post.main(["nosuchkind"]) != 0


def test_module_entry_point(tmp_path):
    for code in (0, 8, 15):
        _loop_file(tmp_path, code, 1e4, 3e6)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "eisvogel.post", "loop"], env=environment, capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "pm_deg = " in done.stdout

    (tmp_path / "loop_c8.dat").write_text("garbled\n1 2\n")
    done = subprocess.run([sys.executable, "-m", "eisvogel.post", "loop"], env=environment, capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode != 0 and done.stdout == ""
