"""Command benches for signoff: the production trim on transistors, then the analyses at the corner."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model, spice, trim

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

# the core, as the benches instantiate it inside eisvogel
CORE = "eisvogel_core"
CORE_PATH = "xdut.xcore"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# branches beside the supply current: instance path in the core, model, gate net, drain net
# The devices are looked up in the netlist, because an extracted cell splits and renames them.
BRANCHES = {
    "i_pair_ma": (("xopen", "xin"), LVT, "in", "out"),
    "i_gm2_ma": (("xopen", "xgm2"), LVT, "g2", "cas"),
    "i_buf_ma": (("xopen", "xbuf"), NFET, "ib", "out"),
}
# the pair's pfet, for the noise budget of a flat core
PAIR_PFET = (("xopen", "xin"), PFET, "in", "out")
# lna_gm2's diode node moves with mismatch and not with the code
MISMATCH_NET = (("xopen",), "ib_gm2")


def schematic_text():
    """The core's schematic as LVS reads it: every subcircuit of ip/ but the chain's generated wire loads,
    for following the core's hierarchy down to a leaf."""
    return "\n".join(path.read_text() for path in sorted((ROOT / "ip").glob("*.spice"))
                     if path.name != "eisvogel_wiring.spice")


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
        return self._devices(*BRANCHES[figure])

    def _devices(self, path, model, gate, drain):
        return spice.branch_currents(self.netlist.read_text(), schematic_text(), CORE, CORE_PATH, path, model,
                                     gate, drain)

    def mismatch_probe(self):
        return spice.net_probe(self.netlist.read_text(), schematic_text(), CORE, CORE_PATH, *MISMATCH_NET)

    def core_is_flat(self):
        """Whether the netlist holds the core as one extracted subcircuit."""
        return spice.defines(self.netlist.read_text(), CORE)

    def noise_groups(self):
        """Noise budget groups by device path, the first matching pattern winning."""
        inductors = [("lg", r"xdut\.xind\.xlg\."), ("l3", r"xdut\.xind\.xl3\."), ("ld", r"xdut\.xind\.xld\.")]
        if self.core_is_flat():
            # A flat core keeps no leaf in its device names, so only the pair is told apart.
            pair = [probe[3:].rsplit(".", 1)[0] for probe in self.branch("i_pair_ma") + self._devices(*PAIR_PFET)]
            return ([("pair", "|".join(re.escape(name) + r"\." for name in pair))] + inductors
                    + [("core", r"xdut\.xcore\."), ("bench", "")])
        leaf = r"xdut\.xcore\.xopen\.%s\."
        return ([("pair", leaf % "xin" + r".*\.msky130"), ("rf", leaf % "xin")] + inductors
                + [("gm2", leaf % "xgm2"), ("buf", leaf % "xbuf"), ("bias", r"xdut\.xcore\."), ("bench", "")])

    def deck(self, name, params=None, overrides=None, fills=None, header=None, tag=""):
        """Write benches/NAME.sp, wrapped in the signoff header and netlist, into the run folder."""
        text = spice.compose(BENCHES / (name + ".sp"), header or self.header, self.netlist, ROOT,
                             params=params, overrides=overrides, fills=fills)
        path = self.folder / (name + tag + ".run.sp")
        path.write_text(text)
        return path


class TrimRun:
    """One ngspice run of the whole chain at 1.2 V and 27 C, stepped through the codes."""

    def __init__(self, corner):
        self.branches = {figure: corner.branch(figure) for figure in BRANCHES}
        self.probe_net = corner.mismatch_probe()
        saves = " ".join(probe for probes in self.branches.values() for probe in probes)
        saves += " v(%s)" % self.probe_net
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
        self.probe.append(self.session.vector("v(%s)" % self.probe_net)[0])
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


# the noise after the pair
AFTER_PAIR = ("l3", "gm2", "ld", "buf")


def _rf_at(corner, code):
    """The chain's .ac and .noise at one code: figures at the carrier and the noise budget."""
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
    factor, parts = measure.noise_parts(noise, "rs", corner.noise_groups(), noise_carrier)

    figures = dict(
        gain_db=20 * math.log10(abs(at["out"]) / 0.5),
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
    budget = dict(noise_factor=factor, **{"f_" + group: part for group, part in parts.items()})
    if all(group in parts for group in AFTER_PAIR):
        after_pair = sum(parts[group] for group in AFTER_PAIR)
        budget.update(f_after_pair=after_pair, after_pair_ratio=after_pair / parts["pair"])
    return figures, budget


def bench_rf(corner):
    code = _trimmed_code(corner)
    figures, budget = _rf_at(corner, code)
    _say(**figures)
    _say(**budget)

    sp_figures, _ = spice.run_deck(corner.deck("sp", params={"code": code}), corner.folder)
    k_min, delta_max = measure.stability(measure.read_touchstone(corner.folder / "rf.s2p"))
    _say(k_min=k_min, delta_max=delta_max,
         sp_idd_shift_pct=abs(sp_figures["idd_ma"] / figures["idd_ma"] - 1) * 100,
         sp_vout_shift_mv=abs(sp_figures["vout_dc_v"] - figures["vout_dc_v"]) * 1e3)


def bench_tone(corner):
    code = _trimmed_code(corner)
    spice.run_deck(corner.deck("tone", params={"code": code}), corner.folder)
    record = measure.read_wrdata(corner.folder / "tone.dat")
    _say(gain_db=measure.tone_gain_db(record["time"], record["vs"], record["vout"],
                                      F_CARRIER, CHECK_CYCLES))


# one tone stepped upwards in level: the first step is longer, for the chain to settle from its
# operating point, and each step is measured over its last whole periods
P1DB_LEVELS_DBM = tuple(range(-64, -26, 2))
P1DB_FIRST_S = 40e-9
P1DB_STEP_S = 15e-9
P1DB_CYCLES = 20


def _p1db_schedule():
    """The PWL of the source's EMF amplitude and the time at which each step ends."""
    points, ends, start = [], [], 0.0
    for number, level in enumerate(P1DB_LEVELS_DBM):
        amplitude = math.sqrt(8 * 50 * 10 ** (level / 10) * 1e-3)
        end = start + (P1DB_FIRST_S if number == 0 else P1DB_STEP_S)
        points += [(start + (1e-12 if number else 0), amplitude), (end, amplitude)]
        ends.append(end)
        start = end
    return " ".join("%.6g %.6g" % point for point in points), ends


def p1db_figures(folder):
    _, ends = _p1db_schedule()
    record = measure.read_wrdata(Path(folder) / "p1db.dat")
    levels, gains = measure.step_gains(record["time"], record["vs"], record["vout"], F_CARRIER, ends,
                                       P1DB_CYCLES)
    figures = {"p1db_dbm": measure.p1db_dbm(levels, gains), "gain_small_db": gains[0]}
    figures.update({"gain_db_at_m%ddbm" % -round(level): gain for level, gain in zip(levels, gains)})
    return figures


def bench_p1db(corner):
    code = _trimmed_code(corner)
    steps, ends = _p1db_schedule()
    spice.run_deck(corner.deck("p1db", params={"code": code}, fills={"steps": steps, "stop": "%g" % ends[-1]}),
                   corner.folder)
    _say(**p1db_figures(corner.folder))


# --- block simulations that feed the model ---

MODEL_CODES = (0, 4, 8, 12, 15)
YIELD_SAMPLES = 20
YIELD_DRAWS = 200
YIELD_SEED = 2440
YIELD_WINDOW = 0.10
LEGS_STOP = 3e-9
LEGS_STEP = 20e-12


def _top_parts():
    """The inductors outside the core and the chain's wire loads on the core's nets."""
    inductors, _ = spice.top_parts((ROOT / "ip" / "eisvogel.spice").read_text(), "eisvogel_inductors")
    _, wires = spice.top_parts((ROOT / "ip" / "eisvogel_wiring.spice").read_text(), "eisvogel_wiring")
    return inductors, wires


def _sample_header(corner, seed):
    """The corner's header with the kit's mismatch switched on and the sample's seed."""
    text = corner.header.read_text()
    for needed in ("MC_MM_SWITCH=0", ".option seed="):
        if needed not in text:
            raise spice.SpiceError(f"{corner.header}: no {needed!r} to set a mismatch sample")
    text = text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    text = "\n".join(".option seed=%d" % seed if line.startswith(".option seed=") else line
                     for line in text.splitlines()) + "\n"
    path = corner.folder / ("header_sample%d.spice" % seed)
    path.write_text(text)
    return path


def _average(session, name, stop):
    time = session.vector("time")
    window = time >= stop / 3
    return _mean(time[window], session.vector(name)[window])


def _legs(corner, codes, overrides=None, header=None, tag=""):
    """Every leg beside the pair at each code: {code: (supply A, p-well V, lna_gm2's and lna_buf's mirror A)}."""
    inductors, _ = _top_parts()
    session = spice.Session()
    session.source(corner.deck("model_legs", overrides=overrides, header=header, tag=tag,
                               fills={"ld": "%gn" % (inductors["ld"] * 1e9)}))
    legs = {}
    for code in codes:
        session.command("alterparam code=%d" % code)
        session.command("reset")
        session.command("tran %g %g 0 %g" % (LEGS_STEP, LEGS_STOP, LEGS_STEP))
        legs[code] = tuple(_average(session, name, LEGS_STOP) * sign for name, sign in
                           (("vdd#branch", -1), ("v(pw)", 1), ("vgm2_ib#branch", 1), ("vbuf_ib#branch", 1)))
    session.command("remcirc")
    return legs


def _pair_idle(corner, pw_by_code, overrides=None, header=None, tag=""):
    """lna_in alone at each code's p-well voltage: {code: (pair A, well A)}."""
    session = spice.Session()
    session.source(corner.deck("model_in_idle", overrides=overrides, header=header, tag=tag))
    idle = {}
    for code, pw in pw_by_code.items():
        session.command("alterparam pw_v=%.6g" % pw)
        session.command("reset")
        session.command("tran %g %g 0 %g" % (LEGS_STEP, LEGS_STOP, LEGS_STEP))
        idle[code] = (_average(session, "vddi#branch", LEGS_STOP), _average(session, "vpwi#branch", LEGS_STOP))
    session.command("remcirc")
    return idle


def _two_port_lines(tag, currents, senses, source):
    """Control lines for a two-port's Y matrix and short-circuit noise at the carrier.

    currents: the port sources of the copy driven at port 1 and of the copy driven at port 2,
    senses: the two 1 ohm noise outputs of the first copy.
    """
    lines = ["ac lin 1 %g %g" % (F_CARRIER, F_CARRIER)]
    for name, source_name in zip(("y11", "y21", "y12", "y22"), currents):
        lines += ["let %s = -i(%s)" % (name, source_name),
                  "let part = real(%s)" % name, 'echo "%s_re_%s = $&part"' % (name, tag),
                  "let part = imag(%s)" % name, 'echo "%s_im_%s = $&part"' % (name, tag)]
    for name, output in (("s1", "v(%s)" % senses[0]), ("s2", "v(%s)" % senses[1]),
                         ("sd", "v(%s,%s)" % senses)):
        # noise needs two points; the first is the carrier
        lines += ["noise %s %s lin 2 %g %g" % (output, source, F_CARRIER, F_CARRIER + 1e6),
                  "setplot previous",
                  "let psd = onoise_spectrum[0] * onoise_spectrum[0]",
                  'echo "%s_%s = $&psd"' % (name, tag)]
    return lines


def _two_port(figures, tag):
    y = np.array([[complex(figures["y%d%d_re_%s" % (i, j, tag)], figures["y%d%d_im_%s" % (i, j, tag)])
                   for j in (1, 2)] for i in (1, 2)])
    s1, s2, difference = (figures["%s_%s" % (name, tag)] for name in ("s1", "s2", "sd"))
    # <|i1 - i2|^2> = S1 + S2 - 2 Re<i1 i2*>; the imaginary part is not measured and taken as zero
    return model.TwoPort(y, s1, s2, complex((s1 + s2 - difference) / 2, 0))


def _blocks(corner, overrides=None):
    """Block simulations at the corner (or at the trim's conditions), as the model's Blocks."""
    inductors, wires = _top_parts()
    temp = float((overrides or {}).get("temp", corner.temp))
    legs = _legs(corner, range(16), overrides, tag="_legs")
    fills = {name: "%gn" % (inductors[name] * 1e9) for name in ("lg", "l3", "ld")}

    idle = _pair_idle(corner, {code: legs[code][1] for code in MODEL_CODES}, overrides, tag="_in_idle")
    runs = ["ac lin 1 %g %g" % (F_CARRIER, F_CARRIER)]
    # The DC block's series current flows into the source on its far side, and the rest is its shunt.
    parts = [("z%s" % name, "1 / (-i(v%s))" % name) for name in ("lg", "l3", "ld")]
    parts += [("zdcb", "1 / i(vdcbo)"), ("ydcb_in", "-i(vdcb) - i(vdcbo)"), ("ydcb_out", "-i(vdcr) - i(vdcro)")]
    for name, value in parts:
        runs += ["let part = real(%s)" % value, 'echo "%s_re = $&part"' % name,
                 "let part = imag(%s)" % value, 'echo "%s_im = $&part"' % name]
    for code in MODEL_CODES:
        tag = "c%d" % code
        runs += ["alterparam pw_v=%.6g" % legs[code][1], "reset"]
        runs += _two_port_lines(tag, ("v1a", "v2a", "v1b", "v2b"), ("n1", "n2"), "v1a")
    fills["runs"] = "\n".join(runs)
    pair_figures, _ = spice.run_deck(corner.deck("model_in", overrides=overrides, fills=fills, tag="_in"),
                                     corner.folder, log_name="model_in.log")

    mirrors = legs[8]
    stages = (_two_port_lines("gm2", ("v1ga", "v2ga", "v1gb", "v2gb"), ("g_n1", "g_n2"), "v1ga")
              + _two_port_lines("buf", ("v1ba", "v2ba", "v1bb", "v2bb"), ("b_n1", "b_n2"), "v1ba"))
    stage_figures, _ = spice.run_deck(
        corner.deck("model_stages", params={"ib_gm2": "%g" % mirrors[2], "ib_buf": "%g" % mirrors[3]},
                    overrides=overrides, fills={"runs": "\n".join(stages)}, tag="_stages"),
        corner.folder, log_name="model_stages.log")

    pair = {code: model.PairAtCode(_two_port(pair_figures, "c%d" % code), *idle[code]) for code in MODEL_CODES}
    impedance = {name: complex(pair_figures["z%s_re" % name], pair_figures["z%s_im" % name])
                 for name in ("dcb", "lg", "l3", "ld")}
    shunt = {name: complex(pair_figures["ydcb_%s_re" % name], pair_figures["ydcb_%s_im" % name])
             for name in ("in", "out")}
    return model.Blocks(temp_c=temp, pair=pair, gm2=_two_port(stage_figures, "gm2"),
                        buf=_two_port(stage_figures, "buf"), z_lg=impedance["lg"], z_l3=impedance["l3"],
                        z_ld=impedance["ld"], i_legs={code: value[0] for code, value in legs.items()},
                        z_dcb=impedance["dcb"], y_dcb_in=shunt["in"], y_dcb_out=shunt["out"],
                        pw={code: value[1] for code, value in legs.items()}, wire_f=wires)


def _mismatch_samples(corner, count):
    """Each sample's shift of the legs' current (A) and of log(pair current) at codes 4 and 12."""
    codes = (trim.CODE_LOW, trim.CODE_HIGH)
    nominal_legs = _legs(corner, codes, TRIM_CONDITIONS, tag="_legs_nominal")
    nominal_pair = _pair_idle(corner, {code: nominal_legs[code][1] for code in codes}, TRIM_CONDITIONS,
                              tag="_in_nominal")
    samples = []
    for seed in range(1, count + 1):
        header = _sample_header(corner, seed)
        legs = _legs(corner, codes, TRIM_CONDITIONS, header=header, tag="_legs_sample")
        pair = _pair_idle(corner, {code: legs[code][1] for code in codes}, TRIM_CONDITIONS, header=header,
                          tag="_in_sample")
        samples.append([np.mean([legs[code][0] - nominal_legs[code][0] for code in codes])]
                       + [math.log(sum(pair[code]) / sum(nominal_pair[code])) for code in codes])
    return np.array(samples)


def trim_yield(trim_model, samples, draws=YIELD_DRAWS, seed=YIELD_SEED, target_ma=TARGET_MA,
               window=YIELD_WINDOW):
    """The production trim on the model over draws that repeat the samples' spread.

    samples holds one row a sample: shift of the legs' current (A), log shift of the pair's current at
    codes 4 and 12. The draws are normal, with the samples' mean and covariance.
    Returns (yield %, IDD at mid-scale before trim, IDD after trim), currents in mA.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 3 or len(samples) < 2:
        raise ValueError("need at least two samples of three figures")
    rng = np.random.default_rng(seed)
    centred = samples - samples.mean(axis=0)
    drawn = samples.mean(axis=0) + rng.standard_normal((draws, len(samples))) @ centred / math.sqrt(len(samples) - 1)

    low, high = trim.CODE_LOW, trim.CODE_HIGH
    slope = (math.log(trim_model.pair(high).i_pair + trim_model.pair(high).i_well)
             - math.log(trim_model.pair(low).i_pair + trim_model.pair(low).i_well)) / (high - low)
    before, after, good = [], [], 0
    for legs_shift, shift_low, shift_high in drawn:
        def log_shift(code):
            return shift_low + (shift_high - shift_low) * (code - low) / (high - low)

        def idd_ma(code):
            pair = trim_model.pair(code)
            return (trim_model.idd_ma(code) + legs_shift * 1e3
                    + (pair.i_pair + pair.i_well) * (math.exp(log_shift(code)) - 1) * 1e3)

        def gain_db(code):
            return trim_model.shifted(log_shift(code) / slope).gain_db(code)

        result = trim.production_trim(idd_ma, gain_db, target_ma=target_ma)
        before.append(idd_ma(8))
        after.append(idd_ma(result.code))
        good += int(abs(after[-1] / target_ma - 1) <= window and result.gain_ok)
    return 100.0 * good / draws, np.array(before), np.array(after)


def bench_model(corner):
    transistors = TrimRun(corner).run()
    code = transistors.code
    chain, _ = _rf_at(corner, code)

    at_corner = model.Model(_blocks(corner))
    same = corner.temp == TRIM_CONDITIONS["temp"] and corner.vdd == TRIM_CONDITIONS["vdd"]
    at_trim = at_corner if same else model.Model(_blocks(corner, TRIM_CONDITIONS))
    model_trim = trim.production_trim(at_trim.idd_ma, at_trim.gain_db, target_ma=TARGET_MA)

    gain, nf, idd = at_corner.gain_db(code), at_corner.nf_db(code), at_corner.idd_ma(code)
    _say(code=code, trim_reached=int(transistors.trim_reached), model_code=model_trim.code,
         code_err=abs(model_trim.code - code),
         gain_db=chain["gain_db"], model_gain_db=gain, gain_err_db=abs(gain - chain["gain_db"]),
         nf_db=chain["nf_db"], model_nf_db=nf, nf_err_db=abs(nf - chain["nf_db"]),
         idd_ma=chain["idd_ma"], model_idd_ma=idd, idd_err_pct=abs(idd / chain["idd_ma"] - 1) * 100)

    with open(corner.folder / "model_idd.csv", "w") as table:
        table.write("code,pw_v,idd_model_ma,gain_model_db,nf_model_db\n")
        for each in range(16):
            table.write("%d,%.6g,%.6g,%.6g,%.6g\n" % (each, at_trim.blocks.pw[each], at_trim.idd_ma(each),
                                                       at_corner.gain_db(each), at_corner.nf_db(each)))

    samples = _mismatch_samples(corner, YIELD_SAMPLES)
    percent, before, after = trim_yield(at_trim, samples)
    _say(trim_yield_pct=percent, idd_mid_min_ma=before.min(), idd_mid_max_ma=before.max(),
         idd_mid_sigma_ma=before.std(ddof=1), idd_trim_min_ma=after.min(), idd_trim_max_ma=after.max(),
         idd_trim_sigma_ma=after.std(ddof=1))


BENCHES_BY_NAME = {"rf": bench_rf, "trim": bench_trim, "tone": bench_tone, "p1db": bench_p1db,
                   "model": bench_model}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES_BY_NAME:
        print("usage: python3 -m eisvogel.benches {%s}" % "|".join(BENCHES_BY_NAME), file=sys.stderr)
        return 2
    BENCHES_BY_NAME[argv[0]](Corner.from_environment())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
