"""Command benches for signoff: the production trim on transistors, then the analyses at the corner."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice, trim

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

TARGET_MA = 1.40
F_CARRIER = 2.44e9
TONE_EMF_V = math.sqrt(8 * 50 * 1e-7)  # -40 dBm available from 50 ohm
TRIM_CONDITIONS = {"temp": 27, "vdd": 1.2}
T0_CELSIUS = 16.85  # 290 K, the noise figure's source temperature

IDLE_STOP = 3e-9
IDLE_STEP = 20e-12
CHECK_STOP = 12e-9
CHECK_STEP = 2e-12
CHECK_CYCLES = 10

# branches beside the supply current: cell, instance path, model, gate net, drain net
# The devices are looked up in the netlist, because an extracted cell splits and renames them.
BRANCHES = {
    "i_pair_ma": ("lna_in", "xdut.xcore.xin", "sky130_fd_pr__nfet_01v8_lvt", "g", "out"),
    "i_gm2_ma": ("lna_gm2", "xdut.xcore.xgm2", "sky130_fd_pr__nfet_01v8", "g2", "cas"),
    "i_buf_ma": ("lna_buf", "xdut.xcore.xbuf", "sky130_fd_pr__nfet_01v8", "ib", "out"),
}
# lna_gm2's diode node moves with mismatch and not with the code
MISMATCH_PROBE = "xdut.xcore.ib_gm2"


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RuntimeError("not run by signoff: %s unset" % ", ".join(missing))
        folder = Path(os.environ["SIGNOFF_DIR"])
        if not folder.is_dir():
            raise RuntimeError("no run folder %s" % folder)
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=folder,
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
        )

    def branch(self, figure):
        """Device current probes whose sum is the current of one branch of BRANCHES."""
        return spice.device_currents(self.netlist.read_text(), *BRANCHES[figure])

    def deck(self, name, params=None, overrides=None, fills=None):
        """Write benches/NAME.sp, wrapped in the signoff header and netlist, into the run folder."""
        text = spice.compose(BENCHES / (name + ".sp"), self.header, self.netlist, ROOT,
                             params=params, overrides=overrides, fills=fills)
        path = self.folder / (name + ".run.sp")
        path.write_text(text)
        return path


class TrimRun:
    """One ngspice run of the whole chain at 1.2 V and 27 C, stepped through the codes."""

    def __init__(self, corner):
        self.branches = {figure: corner.branch(figure) for figure in BRANCHES}
        saves = " ".join(probe for probes in self.branches.values() for probe in probes)
        self.session = spice.Session()
        self.session.source(corner.deck("trim", overrides=TRIM_CONDITIONS,
                                        fills={"branch_saves": ".save " + saves}))
        self.idle = {}
        self.probe = []

    def _step(self, code, vtone, stop, step):
        self.session.command("alterparam code=%d" % code)
        self.session.command("alterparam vtone=%g" % vtone)
        self.session.command("reset")
        self.session.command("tran %g %g 0 %g" % (step, stop, step))
        time = self.session.vector("time")
        self.probe.append(self.session.vector("v(%s)" % MISMATCH_PROBE)[0])
        return time

    def idd_ma(self, code):
        if code not in self.idle:
            time = self._step(code, 0.0, IDLE_STOP, IDLE_STEP)
            window = time >= IDLE_STOP / 3
            supply = -self.session.vector("vdd#branch")
            idle = {"idd_ma": _mean(time[window], supply[window]) * 1e3}
            for figure, probes in self.branches.items():
                current = sum(self.session.vector(probe) for probe in probes)
                idle[figure] = _mean(time[window], current[window]) * 1e3
            self.idle[code] = idle
        return self.idle[code]["idd_ma"]

    def gain_db(self, code):
        time = self._step(code, TONE_EMF_V, CHECK_STOP, CHECK_STEP)
        return measure.tone_gain_db(time, self.session.vector("v(src)"),
                                    self.session.vector("v(out)"), F_CARRIER, CHECK_CYCLES)

    def run(self):
        return trim.production_trim(self.idd_ma, self.gain_db, target_ma=TARGET_MA)


def _mean(time, values):
    span = time[-1] - time[0]
    if span <= 0:
        raise spice.SpiceError("transient too short for an average")
    return float(np.trapezoid(values, time) / span)


def _say(**figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    sys.stdout.flush()


def bench_trim(corner):
    run = TrimRun(corner)
    result = run.run()
    for code in (0, 15, 8, result.code):
        run.idd_ma(code)
    trimmed = run.idle[result.code]
    _say(code=result.code, trim_reached=int(result.trim_reached),
         idd_ma=trimmed["idd_ma"], p_mw=trimmed["idd_ma"] * TRIM_CONDITIONS["vdd"],
         idd_mid_ma=run.idle[8]["idd_ma"], idd_code0_ma=run.idle[0]["idd_ma"],
         idd_code15_ma=run.idle[15]["idd_ma"], idd_code4_ma=result.idd_low_ma,
         idd_code12_ma=result.idd_high_ma, gain_check_db=result.gain_db,
         gain_check_pass=int(result.gain_ok))
    _say(i_pair_code0_ma=run.idle[0]["i_pair_ma"], i_pair_code15_ma=run.idle[15]["i_pair_ma"])
    branches = {figure: trimmed[figure] for figure in BRANCHES}
    branches["i_rest_ma"] = trimmed["idd_ma"] - sum(branches.values())
    _say(**branches)
    first, last = run.probe[0], run.probe[-1]
    _say(mismatch_probe_first_v=first, mismatch_probe_last_v=last,
         mismatch_probe_shift_uv=abs(last - first) * 1e6)


def _trimmed_code(corner):
    result = TrimRun(corner).run()
    _say(code=result.code, trim_reached=int(result.trim_reached))
    return result.code


# noise budget groups, by device path; the first matching pattern wins
NOISE_GROUPS = [
    ("pair", r"xdut\.xcore\.xin\..*\.msky130"),
    ("rf", r"xdut\.xcore\.xin\."),
    ("lg", r"xdut\.xcore\.xlg\."),
    ("l3", r"xdut\.xcore\.xl3\."),
    ("gm2", r"xdut\.xcore\.xgm2\."),
    ("ld", r"xdut\.xcore\.xld\."),
    ("buf", r"xdut\.xcore\.xbuf\."),
    ("bias", r"xdut\.xcore\.x"),
    ("bench", ""),
]
AFTER_PAIR = ("l3", "gm2", "ld", "buf")


def bench_rf(corner):
    code = _trimmed_code(corner)

    source_dtemp = T0_CELSIUS - corner.temp
    pair = corner.branch("i_pair_ma")
    fills = {"pair_saves": " ".join(pair), "pair_current": " + ".join(pair)}
    ac_figures, _ = spice.run_deck(corner.deck("rf", params={"code": code, "rs_dtemp": source_dtemp},
                                               fills=fills), corner.folder)
    sweep = measure.read_wrdata(corner.folder / "rf_ac.dat")
    freq = sweep["frequency"]
    node = {name: sweep[name + "_re"] + 1j * sweep[name + "_im"]
            for name in ("out", "zin", "gate", "stage1", "inter", "tank")}
    carrier = int(np.argmin(abs(freq - F_CARRIER)))
    if abs(freq[carrier] - F_CARRIER) > 1e3:
        raise spice.SpiceError("the .ac sweep misses the carrier")
    at = {name: value[carrier] for name, value in node.items()}

    # admittance that Lg sees at the gate node; the source EMF is 1 V
    gate_admittance = 1 / (50 + at["zin"]) / at["gate"]

    noise = measure.read_raw_ascii(corner.folder / "rf_noise.raw")
    noise_carrier = int(np.argmin(abs(noise["frequency"] - F_CARRIER)))
    factor, parts = measure.noise_parts(noise, "rs", NOISE_GROUPS, noise_carrier)
    after_pair = sum(parts[group] for group in AFTER_PAIR)

    _say(gain_db=20 * math.log10(abs(at["out"]) / 0.5),
         nf_db=measure.noise_figure_db(noise["inoise_spectrum"][noise_carrier]),
         s11_max_db=measure.s11_max_db(freq, node["zin"]),
         gain_match_db=20 * math.log10(abs(at["gate"]) / 0.5),
         gain_in_db=20 * math.log10(abs(at["inter"] / at["gate"])),
         gain_drain_db=20 * math.log10(abs(at["stage1"] / at["gate"])),
         gain_gm2_db=20 * math.log10(abs(at["tank"] / at["inter"])),
         gain_buf_db=20 * math.log10(abs(at["out"] / at["tank"])),
         rin_ohm=1 / gate_admittance.real,
         cin_pf=gate_admittance.imag / (2 * math.pi * F_CARRIER) * 1e12,
         idd_ma=ac_figures["idd_ma"], vout_dc_v=ac_figures["vout_dc_v"],
         i_pair_ua=ac_figures["i_pair_ua"])
    _say(noise_factor=factor, **{"f_" + group: part for group, part in parts.items()},
         f_after_pair=after_pair, after_pair_ratio=after_pair / parts["pair"])

    sp_figures, _ = spice.run_deck(corner.deck("sp", params={"code": code}), corner.folder)
    k_min, delta_max = measure.stability(measure.read_touchstone(corner.folder / "rf.s2p"))
    _say(k_min=k_min, delta_max=delta_max,
         sp_idd_shift_pct=abs(sp_figures["idd_ma"] / ac_figures["idd_ma"] - 1) * 100,
         sp_vout_shift_mv=abs(sp_figures["vout_dc_v"] - ac_figures["vout_dc_v"]) * 1e3)


def bench_tone(corner):
    code = _trimmed_code(corner)
    spice.run_deck(corner.deck("tone", params={"code": code}), corner.folder)
    record = measure.read_wrdata(corner.folder / "tone.dat")
    _say(gain_db=measure.tone_gain_db(record["time"], record["vs"], record["vout"],
                                      F_CARRIER, CHECK_CYCLES))


BENCHES_BY_NAME = {"rf": bench_rf, "trim": bench_trim, "tone": bench_tone}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES_BY_NAME:
        print("usage: python3 -m eisvogel.benches {%s}" % "|".join(BENCHES_BY_NAME), file=sys.stderr)
        return 2
    BENCHES_BY_NAME[argv[0]](Corner.from_environment())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
