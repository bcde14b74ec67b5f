"""Reads the logs of `make sweeps`: python3 -m eisvogel.sweeps codes TRIM_FOLDER | summary FOLDER CORNER..."""

import re
import statistics
import sys
from pathlib import Path

from .spice import parse_figures

IDD_MIN_MA = 1.26
IDD_MAX_MA = 1.54
END_CODES = (0, 15)
FIRST_SAMPLES = 20


def _figures(log):
    try:
        return parse_figures(log.read_text(errors="replace"))
    except (OSError, ValueError):
        return {}


def trim_runs(folder):
    """{run folder name: figures} of one `signoff sim ... trim` output folder."""
    return {log.parent.name: _figures(log) for log in sorted(Path(folder).glob("spec/trim/*/command.log"))}


def nominal_code(runs):
    codes = [figures["code"] for name, figures in runs.items() if "_sample_" not in name and "code" in figures]
    return int(codes[0]) if len(codes) == 1 else None


def iip3_codes(runs):
    """End codes and the nominal trimmed code, as --at wants them."""
    codes = set(END_CODES)
    if nominal_code(runs) is not None:
        codes.add(nominal_code(runs))
    return ",".join(str(code) for code in sorted(codes))


def trim_summary(runs):
    drawn = sorted((int(match[1]), figures) for name, figures in runs.items()
                   if (match := re.search(r"_sample_(\d+)$", name)))
    good = [(number, figures) for number, figures in drawn if {"idd_ma", "code", "trim_reached"} <= figures.keys()]
    summary = {"samples": len(drawn), "failed": len(drawn) - len(good)}
    if len(good) < 2:
        return summary

    idd = [figures["idd_ma"] for _, figures in good]
    codes = [figures["code"] for _, figures in good]
    first = [figures["idd_ma"] for number, figures in good if number <= FIRST_SAMPLES]
    summary.update(
        below=sum(value < IDD_MIN_MA for value in idd), above=sum(value > IDD_MAX_MA for value in idd),
        idd_min=min(idd), idd_max=max(idd), idd_sigma=statistics.stdev(idd),
        code_min=min(codes), code_max=max(codes), code_sigma=statistics.stdev(codes),
        end_code=sum(not figures["trim_reached"] for _, figures in good),
        first_min=min(first, default=float("nan")), first_max=max(first, default=float("nan")))
    return summary


def initial_voltage(log, node):
    """A node's voltage in the initial transient solution that ngspice prints."""
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError:
        return None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == node:
            try:
                return float(words[1])
            except ValueError:
                return None
    return None


def iip3_runs(folder):
    """[(code, p-well voltage at the start, iip3_dbm)] of one `signoff sim ... iip3 --at code=...` folder."""
    rows = []
    for run in Path(folder).glob("spec/iip3/*_code_*"):
        code = int(float(run.name.rsplit("_code_", 1)[1]))
        rows.append((code, initial_voltage(run / "run.log", "xdut.xcore.pw"), _figures(run / "post.log").get("iip3_dbm")))
    return sorted(rows)


def _number(value, form):
    return "-" if value is None else form % value


def summary_lines(folder, corners):
    folder = Path(folder)
    lines = ["trim over mismatch at 1.2 V and 27 C, window %g to %g mA" % (IDD_MIN_MA, IDD_MAX_MA),
             "%-8s %7s %6s %5s %5s %15s %9s %15s %8s %6s %8s %8s" % (
                 "corner", "samples", "failed", "below", "above", "idd_ma", "sigma", "first 20",
                 "code", "sigma", "end code", "nominal")]
    for corner in corners:
        runs = trim_runs(folder / ("trim." + corner))
        result = trim_summary(runs)
        if "idd_min" not in result:
            lines.append("%-8s %7d %6d  no result" % (corner, result["samples"], result["failed"]))
            continue
        lines.append("%-8s %7d %6d %5d %5d %7.4f..%6.4f %9.5f %7.4f..%6.4f %5d..%-2d %6.2f %8d %8s" % (
            corner, result["samples"], result["failed"], result["below"], result["above"],
            result["idd_min"], result["idd_max"], result["idd_sigma"], result["first_min"], result["first_max"],
            result["code_min"], result["code_max"], result["code_sigma"], result["end_code"],
            _number(nominal_code(runs), "%d")))

    lines += ["", "iip3 at the corner by code", "%-8s %4s %8s %9s" % ("corner", "code", "pw_v", "iip3_dbm")]
    for corner in corners:
        rows = iip3_runs(folder / ("iip3." + corner))
        if not rows:
            lines.append("%-8s  no result" % corner)
        for code, pw, iip3 in rows:
            lines.append("%-8s %4d %8s %9s" % (corner, code, _number(pw, "%.4f"), _number(iip3, "%.2f")))
    return lines


def main(argv):
    if len(argv) == 2 and argv[0] == "codes":
        print(iip3_codes(trim_runs(argv[1])))
    elif len(argv) >= 3 and argv[0] == "summary":
        print("\n".join(summary_lines(argv[1], argv[2:])))
    else:
        print("usage: python3 -m eisvogel.sweeps codes TRIM_FOLDER | summary FOLDER CORNER...", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
