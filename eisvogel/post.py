"""Post scripts for signoff's deck benches: python3 -m eisvogel.post iip3|loop|startup|wake"""

import os
import sys
from pathlib import Path

from . import measure

CODES = (0, 8, 15)


def _columns(folder, name, wanted):
    table = measure.read_wrdata(folder / name)
    missing = [column for column in wanted if column not in table]
    if missing:
        raise ValueError(f"{name}: no column {', '.join(missing)} (has {', '.join(table)})")
    return [table[column] for column in wanted]


def iip3(folder):
    t, vs, vout = _columns(folder, "iip3.dat", ("time", "vs", "vout"))
    result = measure.two_tone(t, vs, vout)
    return {"iip3_dbm": result.iip3_dbm, "pin_dbm": result.pin_dbm,
            "f1_mhz": result.f1_hz / 1e6, "f2_mhz": result.f2_hz / 1e6}


def loop(folder):
    figures = {}
    for code in CODES:
        freq, re_part, im_part = _columns(folder, f"loop_c{code}.dat", ("frequency", "lg_re", "lg_im"))
        margin, ugf = measure.phase_margin(freq, re_part, im_part)
        figures[f"pm_deg_c{code}"] = margin
        figures[f"ugf_mhz_c{code}"] = ugf / 1e6
    figures["pm_deg"] = min(figures[f"pm_deg_c{code}"] for code in CODES)
    figures["ugf_mhz"] = max(figures[f"ugf_mhz_c{code}"] for code in CODES)
    return figures


def startup(folder):
    figures = {}
    for code in CODES:
        t, idd, vpw = _columns(folder, f"startup_c{code}.dat", ("time", "idd", "vpw"))
        slowest = max(measure.settle_time(t, idd), measure.settle_time(t, vpw))
        figures[f"settle_us_c{code}"] = slowest * 1e6
        figures[f"vpw_peak_v_c{code}"] = measure.peak(vpw)
        figures[f"vpw_overshoot_mv_c{code}"] = (measure.peak(vpw) - vpw[-1]) * 1e3
    figures["settle_us"] = max(figures[f"settle_us_c{code}"] for code in CODES)
    figures["vpw_peak_v"] = max(figures[f"vpw_peak_v_c{code}"] for code in CODES)
    figures["vpw_overshoot_mv"] = max(figures[f"vpw_overshoot_mv_c{code}"] for code in CODES)
    return figures


# when each case of the wake deck raises en, and when the reference returns
WAKE_EN_S = {"steady": 1e-6, "ramp": 101e-6}
WAKE_IREF_BACK_S = 105e-6


def _after(t, signals, start):
    keep = t >= start
    if keep.sum() < 2:
        raise ValueError(f"record ends before {start:.3g} s")
    return [t[keep] - start] + [signal[keep] for signal in signals]


# the code pins at the end of a case: the code that they spell within this, and every pin this near a rail
# (the sum over the pins of x(1 - x), with x the pin over vdd)
PIN_CODE_TOL = 0.01
PIN_OFF_TOL = 1e-3


def _check_pins(name, code, pins, pin_off):
    if abs(pins[-1] - code) > PIN_CODE_TOL or not pin_off[-1] <= PIN_OFF_TOL:
        raise ValueError(f"{name}: the code pins spell {pins[-1]:.4g} with {pin_off[-1]:.3g} off the rails, "
                         f"not code {code}")


# the sleep case: when en falls, the supply current that counts as asleep, and how still the macro must be
# before the edge (each signal within this fraction of its value at the edge)
WAKE_SLEEP_EN_S = 1e-6
SLEEP_IDD_A = 1e-6
SLEEP_CODES = (0, 15)
SETTLED_TOL = 0.01


def _check_settled(name, t, signals, start):
    before = t <= start
    if before.sum() < 2:
        raise ValueError(f"{name}: no record before en falls at {start:.3g} s")
    for label, signal in signals.items():
        held = signal[before]
        drift = abs(held - held[-1]).max()
        if not drift <= SETTLED_TOL * abs(held[-1]):
            raise ValueError(f"{name}: {label} moves by {drift:.3g} before en falls, so the macro had not settled")


def _sleep(folder, figures):
    for code in SLEEP_CODES:
        name = f"wake_sleep_c{code}.dat"
        t, idd, vpw, pins, pin_off = _columns(folder, name, ("time", "idd", "vpw", "pins", "pin_off"))
        _check_pins(name, code, pins, pin_off)
        _check_settled(name, t, {"idd": idd, "vpw": vpw}, WAKE_SLEEP_EN_S)
        t_after, idd_after = _after(t, [idd], WAKE_SLEEP_EN_S)
        try:
            figures[f"sleep_us_c{code}"] = measure.time_under(t_after, idd_after, SLEEP_IDD_A) * 1e6
        except ValueError as error:
            raise ValueError(f"{name}: supply current after en falls: {error}") from None
        figures[f"pw_min_v_c{code}"] = float(vpw.min())
    figures["sleep_us"] = max(figures[f"sleep_us_c{code}"] for code in SLEEP_CODES)
    figures["pw_min_v"] = min(figures[f"pw_min_v_c{code}"] for code in SLEEP_CODES)


def wake(folder):
    figures = {}
    for code in CODES:
        for case, start in (*WAKE_EN_S.items(), ("iref", WAKE_IREF_BACK_S)):
            name = f"wake_{case}_c{code}.dat"
            # the steady case also records the code pins, which are the same in each case of a code
            pinned = case == "steady"
            columns = _columns(folder, name, ("time", "idd", "vpw") + (("pins", "pin_off") if pinned else ()))
            if pinned:
                _check_pins(name, code, *columns[3:])
            t, idd, vpw = _after(columns[0], columns[1:3], start)
            tag = f"{case}_c{code}"
            if case != "iref":
                figures[f"wake_us_{tag}"] = max(measure.settle_time(t, idd), measure.settle_time(t, vpw)) * 1e6
            figures[f"pw_overshoot_mv_{tag}"] = (measure.peak(vpw) - vpw[-1]) * 1e3
            figures[f"idd_final_ma_{tag}"] = idd[-1] * 1e3
            figures[f"pw_final_v_{tag}"] = vpw[-1]
    figures["wake_us"] = max(value for name, value in figures.items() if name.startswith("wake_us_"))
    figures["pw_overshoot_mv"] = max(value for name, value in figures.items() if name.startswith("pw_overshoot_mv_"))
    _sleep(folder, figures)
    return figures


KINDS = {"iip3": iip3, "loop": loop, "startup": startup, "wake": wake}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: python3 -m eisvogel.post {'|'.join(KINDS)}", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise ValueError(f"SIGNOFF_DIR is unset or not a folder: {folder!r}")
        figures = KINDS[argv[0]](Path(folder))
    except (OSError, ValueError) as error:
        print(f"eisvogel.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
