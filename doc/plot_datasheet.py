# Datasheet plots in doc/ from the run folders of signoff's rf, trim and model benches.
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eisvogel import measure  # noqa: E402

DEFAULT_FOLDER = "build/signoff/eisvogel/spec"
LIMITS = ROOT / "signoff" / "eisvogel.limits.toml"

BAND_HZ = (2.40e9, 2.48e9)
SOURCE_EMF_V = 1.0
CODES = range(16)
TAP_STEP_V = 0.025
# the kit validates nfet_01v8_lvt up to this forward body bias
BODY_BIAS_VALIDATED_V = 0.3

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
WIDTH_IN, DPI = 8.0, 100

# trim bench figures: code -> printed name
TRIM_POINTS = {0: "idd_code0_ma", 4: "idd_code4_ma", 8: "idd_mid_ma", 12: "idd_code12_ma", 15: "idd_code15_ma"}
MODEL_COLUMNS = ("code", "pw_v", "idd_model_ma", "gain_model_db", "nf_model_db")


class MissingInput(Exception):
    pass


# limits and corners

def read_limits(path=LIMITS):
    limits = tomllib.loads(Path(path).read_text())
    corners = {corner["name"]: corner["process"] for corner in limits["corner"]}
    rows = {row["name"]: row for row in limits["spec"]}
    return corners, rows["s11"]["max"], (rows["idd_trim"]["min"], rows["idd_trim"]["max"])


def tap_voltage(code):
    """DAC tap at typical resistance: tap k sits k + 1 segments up the string."""
    return (code + 1) * TAP_STEP_V


def codes_above(volts):
    # Code 11 sits at exactly 0.3 V, which floating point puts a hair above, so compare with slack.
    return [code for code in CODES if tap_voltage(code) > volts + 1e-9]


# run folders

def bench_folder(folders, bench):
    found = [folder / bench for folder in folders if (folder / bench).is_dir()]
    if len(found) > 1:
        raise ValueError(f"{bench} runs under more than one folder: {', '.join(map(str, found))}")
    if found:
        return found[0]
    raise MissingInput(f"no {bench} run folder under {', '.join(map(str, folders))}")


def run_folder(bench, corner):
    """The corner's run folder of one bench: CORNER itself or CORNER with its conditions (CORNER_temp_27_vdd_1.2).

    Mismatch samples and longer corner names that start alike (ss_cold_hi) are not taken.
    """
    conditions = re.compile(re.escape(corner) + r"(_[a-z]+_[-+]?[0-9.]+(e[-+]?[0-9]+)?)*")
    found = sorted(path for path in bench.iterdir()
                   if path.is_dir() and conditions.fullmatch(path.name) and "_sample_" not in path.name)
    if not found:
        raise MissingInput(f"no {corner} run under {bench}")
    if len(found) > 1:
        raise ValueError(f"more than one {corner} run under {bench}: {', '.join(path.name for path in found)}")
    return found[0]


def need(path):
    if not path.is_file():
        raise MissingInput(f"{path} is missing")
    return path


# readers

def read_printed(path):
    """Figures that a command bench printed as NAME = VALUE, one a line."""
    figures = {}
    for line in need(path).read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def trim_points(figures, path="command.log"):
    """{code: supply current in mA} from the trim bench's figures, with the trimmed code and trim_reached."""
    names = [*TRIM_POINTS.values(), "code", "idd_ma", "trim_reached"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MissingInput(f"{path} lacks {', '.join(missing)}")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: a trim figure is not a number")
    code = figures["code"]
    if code != int(code) or int(code) not in CODES:
        raise ValueError(f"{path}: trimmed code {code} is not a code")

    points = {code_point: figures[name] for code_point, name in TRIM_POINTS.items()}
    points[int(code)] = figures["idd_ma"]
    return dict(sorted(points.items())), int(code), int(figures["trim_reached"])


def read_model(path):
    """Columns of a model_idd.csv as arrays, one row a code, in code order."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in MODEL_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        try:
            rows = [[float(row[name]) for name in MODEL_COLUMNS] for row in reader]
        except (TypeError, ValueError):
            raise ValueError(f"{path}: a value is missing or not a number") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    table = table[np.argsort(table[:, 0])]
    codes = table[:, 0]
    if np.any(codes != np.round(codes)) or codes[0] < CODES[0] or codes[-1] > CODES[-1] or np.any(np.diff(codes) == 0):
        raise ValueError(f"{path}: codes must be distinct whole numbers from 0 to 15")
    return {name: table[:, column] for column, name in enumerate(MODEL_COLUMNS)}


def read_rf(folder):
    wide = measure.read_wrdata(need(folder / "rf_wide.dat"))
    noise = measure.read_raw_ascii(need(folder / "rf_noise_wide.raw"))
    for name in ("frequency", "out_re", "out_im", "zin_re", "zin_im"):
        if name not in wide:
            raise ValueError(f"{folder / 'rf_wide.dat'}: no column {name}")
    for name in ("frequency", "inoise_spectrum"):
        if name not in noise:
            raise ValueError(f"{folder / 'rf_noise_wide.raw'}: no vector {name}")
    out = wide["out_re"] + 1j * wide["out_im"]
    zin = wide["zin_re"] + 1j * wide["zin_im"]
    return {
        "freq": wide["frequency"],
        "gain_db": 20 * np.log10(np.abs(out) / (SOURCE_EMF_V / 2)),
        "s11_db": 20 * np.log10(np.abs(measure.s11_from_zin(zin))),
        "noise_freq": noise["frequency"],
        "nf_db": measure.noise_figure_db(noise["inoise_spectrum"]),
    }


# drawing

def label(path):
    """A path as seen from the root of the project that holds it, so that no machine's folders show.

    A run made in another clone (CI's, say) is named from its build folder on.
    """
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    if "build" not in path.parts:
        raise MissingInput(f"{path} is neither in this project nor in a project's build folder")
    last = len(path.parts) - 1 - path.parts[::-1].index("build")
    return str(Path(*path.parts[last:]))


RUN_NAME = []


def save(figure, name, sources):
    stamp = "made by doc/plot_datasheet.py from " + " and ".join(label(source) for source in sources)
    if RUN_NAME:
        stamp += ", " + RUN_NAME[0]
    # room at the bottom for the stamp, which constrained layout does not place
    figure.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    figure.text(0.01, 0.005, stamp, fontsize=7, color="grey", va="bottom")
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=DPI, metadata={"Comment": stamp})
    plt.close(figure)
    print(label(path))


def mark_band(axes):
    axes.axvspan(*(f / 1e9 for f in BAND_HZ), color="gold", alpha=0.25, lw=0)


def plot_gain_nf(rf, source):
    figure, (gain_axes, nf_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 6.0),
                                                layout="constrained")
    for corner, data in rf.items():
        gain_axes.plot(data["freq"] / 1e9, data["gain_db"], color=COLOURS.get(corner), label=corner)
        nf_axes.plot(data["noise_freq"] / 1e9, data["nf_db"], color=COLOURS.get(corner), marker=".",
                     label=corner)
    for axes in (gain_axes, nf_axes):
        mark_band(axes)
        axes.grid(alpha=0.3)
    gain_axes.set_ylabel("gain, v(out) / (EMF / 2) (dB)")
    nf_axes.set_ylabel("noise figure (dB)")
    nf_axes.set_xlabel("frequency (GHz), band 2.40 to 2.48 GHz shaded")
    nf_axes.set_xlim(1.5, 3.5)
    gain_axes.legend(loc="upper right", fontsize=8)
    gain_axes.set_title("Gain and noise figure after trim, 200 fF load", fontsize=10)
    save(figure, "datasheet_gain_nf.png", [source])


def plot_s11(rf, s11_max_db, source):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.5), layout="constrained")
    for corner, data in rf.items():
        axes.plot(data["freq"] / 1e9, data["s11_db"], color=COLOURS.get(corner), label=corner)
    mark_band(axes)
    axes.hlines(s11_max_db, *(f / 1e9 for f in BAND_HZ), color="tab:orange", lw=2,
                label=f"limit {s11_max_db:g} dB in band")
    axes.axhline(s11_max_db, color="tab:orange", ls=":", lw=1)
    axes.set_xlim(1.5, 3.5)
    axes.set_xlabel("frequency (GHz), band 2.40 to 2.48 GHz shaded")
    axes.set_ylabel("S11 (dB), 50 ohm")
    axes.set_title("Input match after trim", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    save(figure, "datasheet_s11.png", [source])


def plot_idd(trim, models, processes, window_ma, sources):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 5.5), layout="constrained")
    extrapolated = codes_above(BODY_BIAS_VALIDATED_V)
    if extrapolated:
        axes.axvspan(extrapolated[0] - 0.5, CODES[-1] + 0.5, color="grey", alpha=0.15, lw=0,
                     label=f"body bias above {BODY_BIAS_VALIDATED_V:g} V at typical,\nbeyond the kit's validated range")
    axes.axhspan(*window_ma, color="tab:green", alpha=0.12, lw=0,
                 label=f"window {window_ma[0]:g} to {window_ma[1]:g} mA")

    for corner, (points, code, reached) in trim.items():
        colour = COLOURS.get(corner)
        axes.plot(list(points), list(points.values()), color=colour, marker="o", ms=4, lw=1,
                  label=f"{processes[corner]} process, transistors")
        axes.plot(code, points[code], marker="o", ms=12, mfc="none", mec=colour, mew=1.5)
        note = f"code {code}" + ("" if reached else ", end code")
        side = "left" if code < 2 else "right" if code > CODES[-1] - 2 else "center"
        axes.annotate(note, (code, points[code]), xytext=(0, 10), textcoords="offset points",
                      ha=side, fontsize=8, color=colour)
    for corner, model in models.items():
        axes.plot(model["code"], model["idd_model_ma"], color=COLOURS.get(corner), ls="--", lw=1,
                  label=f"{processes[corner]} process, model")

    axes.set_xlim(CODES[0] - 0.5, CODES[-1] + 0.5)
    axes.set_xticks(list(CODES))
    axes.set_xlabel("trim code, the trimmed code circled")
    top = axes.secondary_xaxis("top", functions=(tap_voltage, lambda volts: volts / TAP_STEP_V - 1))
    top.set_xlabel("DAC tap at typical (V)", fontsize=9)
    axes.set_ylabel("supply current (mA)")
    axes.set_title("Supply current against trim code at 1.2 V and 27 C", fontsize=10)
    axes.grid(alpha=0.3)
    # one legend column for the transistors, one for the model, one for the shaded areas
    handles, labels = axes.get_legend_handles_labels()
    shaded = len(handles) - len(trim) - len(models)
    order = [*range(shaded, len(handles)), *range(shaded)]
    axes.legend([handles[index] for index in order], [labels[index] for index in order],
                loc="upper center", bbox_to_anchor=(0.5, -0.13), ncols=2 + bool(models), fontsize=8)
    save(figure, "datasheet_idd.png", sources)


def main(argv):
    # --run NAME names the run in each picture's stamp
    if argv[:1] == ["--run"]:
        if len(argv) < 2:
            raise MissingInput("--run needs the run's name")
        RUN_NAME.append(argv[1])
        argv = argv[2:]
    folders = [Path(folder) for folder in argv] or [ROOT / DEFAULT_FOLDER]
    for folder in folders:
        if not folder.is_dir():
            raise MissingInput(f"no folder {folder}")
    corners, s11_max_db, window_ma = read_limits()

    rf_bench = bench_folder(folders, "rf")
    rf = {corner: read_rf(run_folder(rf_bench, corner)) for corner in corners}

    trim_bench = bench_folder(folders, "trim")
    trim = {}
    for corner in corners:
        log = run_folder(trim_bench, corner) / "command.log"
        trim[corner] = trim_points(read_printed(log), log)

    model_bench = bench_folder(folders, "model")
    models = {corner: read_model(need(run_folder(model_bench, corner) / "model_idd.csv")) for corner in corners}
    sources = [trim_bench.parent] + ([model_bench.parent] if model_bench.parent != trim_bench.parent else [])

    plot_gain_nf(rf, rf_bench.parent)
    plot_s11(rf, s11_max_db, rf_bench.parent)
    plot_idd(trim, models, corners, window_ma, sources)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MissingInput, ValueError, OSError) as reason:
        sys.exit("plot_datasheet.py: " + " ".join(str(reason).split()))
