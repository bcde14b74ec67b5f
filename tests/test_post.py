import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_wrdata
from eisvogel import post

TAU = 1e-6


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


def _wake_files(folder, tau=TAU, pins=None, pin_off=0.0, bump_mv=0.0):
    """Wake records at codes 0, 8 and 15: a first-order rise after each case's start, optionally a bump
    on the p-well 20 us after the reference returns, and the code pins as the deck records them."""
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
