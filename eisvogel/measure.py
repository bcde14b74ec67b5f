"""Measurements on ngspice output: noise figure, S-parameters, stability, tones, loop gain and settling."""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23


def _finite(values, name):
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} has non-finite values")
    return array


def _scale(values, name):
    array = _finite(values, name).astype(float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _same_length(scale, *arrays):
    for array in arrays:
        if np.shape(array) != scale.shape:
            raise ValueError(f"vector of {np.size(array)} points against a scale of {scale.size}")


# ngspice wrdata files

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    text = Path(path).read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    # ngspice ends every row with a newline, so a missing one means the last number may be cut short
    if not text.endswith("\n"):
        raise ValueError(f"{path}: no newline at the end (truncated?)")

    names = lines[0].split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: no header line of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}: line {number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric: {line.strip()[:80]}") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return {name: table[:, column] for column, name in enumerate(names)}


# noise figure

def noise_figure_db(inoise, rs=50.0, t0=290.0):
    """NF from ngspice's input-referred noise density (V/sqrt(Hz) at the source EMF, rs's own noise included)."""
    density = _finite(inoise, "inoise").astype(float)
    if np.any(density <= 0):
        raise ValueError("inoise must be positive")
    if not (rs > 0 and t0 > 0 and math.isfinite(rs) and math.isfinite(t0)):
        raise ValueError("rs and t0 must be positive")
    factor = density**2 / (4 * BOLTZMANN * t0 * rs)
    result = 10 * np.log10(factor)
    return float(result) if result.ndim == 0 else result


# noise contributions

_PART = re.compile(r"(\.(1overf|id|ig[bds]|rb[dps][bds]|r[dgs])|_(thermal|1overf))$")


def read_raw_ascii(path):
    """Real vectors of an ngspice ASCII raw file holding one plot, as {name: array}."""
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise ValueError(f"{path}: no newline at the end (truncated?)")
    lines = text.splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no Variables section")
    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex plot")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None

    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line: {line.strip()[:80]}")
        names.append(words[1])
    if lines[start + count:start + count + 1] != ["Values:"]:
        raise ValueError(f"{path}: no Values section after {count} variables")

    values = [line for line in lines[start + count + 1:] if line.strip()]
    if len(values) != count * points:
        raise ValueError(f"{path}: {len(values)} value lines for {count} vectors of {points} points")
    table = np.empty((points, count))
    for row in range(points):
        for column in range(count):
            words = values[row * count + column].split()
            if len(words) != (2 if column == 0 else 1) or (column == 0 and words[0] != str(row)):
                raise ValueError(f"{path}: garbled value line {row * count + column + 1}")
            try:
                table[row, column] = float(words[-1])
            except ValueError:
                raise ValueError(f"{path}: not a number: {words[-1]}") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return {name: table[:, column] for column, name in enumerate(names)}


def noise_parts(vectors, source, groups, index=0):
    """Each group's part of the noise factor F at one point of a noise plot with contributions.

    vectors holds onoise_spectrum and one output density a device (onoise.m.PATH for a MOSFET,
    onoise_r.PATH or onoise_NAME for a resistor). groups is [(group, pattern), ...], each a regular expression matched at the
    start of the device path, the first match winning. The source resistor's part is 1, so F is the sum of every part.
    """
    total = vectors.get("onoise_spectrum")
    if total is None:
        raise ValueError("no onoise_spectrum")
    total = float(_finite(total, "onoise_spectrum")[index])
    if not total > 0:
        raise ValueError("onoise_spectrum must be positive")

    shares = {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or _PART.search(name):
            continue
        path = re.sub(r"^onoise(\.m\.|_r\.|_)", "", name)
        shares[path] = (float(_finite(values, name)[index]) / total) ** 2
    if source not in shares:
        raise ValueError(f"no noise of the source {source}")
    accounted = sum(shares.values())
    if abs(accounted - 1) > 0.02:
        raise ValueError(f"the contributions add up to {accounted:.3f} of the output noise, not 1")

    factor = 1 / shares.pop(source)
    parts = {group: 0.0 for group, _ in groups}
    for path, share in shares.items():
        group = next((group for group, pattern in groups if re.match(pattern, path)), None)
        if group is None:
            raise ValueError(f"no group for the noise of {path}")
        parts[group] += share * factor
    return factor, parts


# input match

def s11_from_zin(zin, z0=50.0):
    impedance = _finite(zin, "zin").astype(complex)
    if not (z0 > 0 and math.isfinite(z0)):
        raise ValueError("z0 must be positive")
    result = (impedance - z0) / (impedance + z0)
    return complex(result) if result.ndim == 0 else result


def s11_max_db(freq, zin, f_lo=2.40e9, f_hi=2.48e9, z0=50.0):
    """Worst |S11| in dB over f_lo..f_hi, the band edges interpolated from the sweep."""
    freq = _scale(freq, "freq")
    s11 = s11_from_zin(zin, z0)
    _same_length(freq, s11)
    if not f_lo < f_hi:
        raise ValueError("f_lo must be below f_hi")
    if freq[0] > f_lo or freq[-1] < f_hi:
        raise ValueError(f"sweep {freq[0]:.4g}..{freq[-1]:.4g} Hz does not cover {f_lo:.4g}..{f_hi:.4g} Hz")

    inside = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two sweep points in the band")

    edges = np.interp([f_lo, f_hi], freq, s11.real) + 1j * np.interp([f_lo, f_hi], freq, s11.imag)
    worst = np.max(np.abs(np.concatenate([edges, s11[inside]])))
    return float(20 * np.log10(worst))


# two-port stability

def read_touchstone(path):
    """A 2-port Touchstone file as an skrf.Network, refusing short or ragged data lines."""
    path = Path(path)
    text = path.read_text()
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: expected a .s2p file")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: no newline at the end (truncated?)")

    options = [line for line in text.splitlines() if line.strip().startswith("#")]
    if len(options) != 1:
        raise ValueError(f"{path}: needs exactly one option line")
    data = [line.split("!")[0].split() for line in text.splitlines()]
    data = [words for words in data if words and not words[0].startswith("#")]
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two frequency points")
    for number, words in enumerate(data, start=1):
        if len(words) != 9:
            raise ValueError(f"{path}: data line {number} has {len(words)} values, not 9 (truncated?)")
        try:
            [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}: data line {number} is not numeric") from None

    network = skrf.Network(str(path))
    if network.nports != 2:
        raise ValueError(f"{path}: {network.nports} ports, not 2")
    _scale(network.f, "frequency")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: non-finite S-parameters")
    return network


def stability(network, f_lo=0.1e9, f_hi=10e9, f_carrier=2.44e9):
    """(least Rollett K, largest abs(Delta)) over f_lo..f_hi of an amplifier's 2-port."""
    if network.nports != 2:
        raise ValueError("stability needs a 2-port")
    freq = _scale(network.f, "frequency")
    slack = 1e-9 * f_hi
    if freq[0] > f_lo + slack or freq[-1] < f_hi - slack:
        raise ValueError(f"sweep {freq[0]:.4g}..{freq[-1]:.4g} Hz does not cover {f_lo:.4g}..{f_hi:.4g} Hz")
    if not freq[0] <= f_carrier <= freq[-1]:
        raise ValueError("carrier outside the sweep")

    s11, s12, s21, s22 = (network.s[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    forward = np.interp(f_carrier, freq, np.abs(s21))
    reverse = np.interp(f_carrier, freq, np.abs(s12))
    if not forward > reverse:
        raise ValueError(f"|S21| {forward:.4g} does not exceed |S12| {reverse:.4g} at the carrier (ports swapped?)")

    inside = (freq >= f_lo - slack) & (freq <= f_hi + slack)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two sweep points in the band")
    s11, s12, s21, s22 = s11[inside], s12[inside], s21[inside], s22[inside]

    delta = np.abs(s11 * s22 - s12 * s21)
    # A unilateral point (S12 S21 = 0) is unconditionally stable, so its K is infinite.
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s12 * s21))
    return float(np.min(k)), float(np.max(delta))


# transient spectra

def _window(t, signals, duration):
    """Signals resampled onto a uniform grid over the last `duration` of the record."""
    t = _finite(t, "time").astype(float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("time must be a non-decreasing vector of at least two points")
    signals = [_finite(signal, "signal").astype(float) for signal in signals]
    _same_length(t, *signals)
    if not duration > 0:
        raise ValueError("window must be positive")
    if t[-1] - t[0] < duration * (1 - 1e-9):
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s is shorter than the window of {duration:.4g} s")

    start = t[-1] - duration
    count = max(4096, 2 * np.count_nonzero(t >= start))
    grid = start + duration * np.arange(count) / count
    return grid, [np.interp(grid, t, signal) for signal in signals]


def _line(grid, signal, frequency):
    """Complex amplitude of one line by a one-bin DFT."""
    return 2 * np.mean(signal * np.exp(-2j * np.pi * frequency * grid))


def tone_gain_db(t, vs, vout, f, cycles):
    """Gain v(out) / (EMF / 2) in dB at f, over the last `cycles` whole periods."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    if not f > 0:
        raise ValueError("f must be positive")
    grid, (source, output) = _window(t, [vs, vout], cycles / f)
    source_amplitude = abs(_line(grid, source, f))
    if source_amplitude == 0:
        raise ValueError("no source tone at f")
    return float(20 * np.log10(abs(_line(grid, output, f)) / (source_amplitude / 2)))


def _dbm(power_w):
    return 10 * math.log10(power_w / 1e-3)


class TwoTone(NamedTuple):
    iip3_dbm: float
    pin_dbm: float
    f1_hz: float
    f2_hz: float
    iip3_low_dbm: float
    iip3_high_dbm: float


def two_tone(t, vs, vout, window=200e-9, rs=50.0):
    """Two-tone figures over the last `window` of a record, the IIP3 taken from the worse IM3 side.

    Input power is the available power of one tone, A^2 / (8 rs) for an EMF amplitude A, averaged in
    dB over the two tones. Each side compares its product with the output line of its nearer tone.
    """
    if not rs > 0:
        raise ValueError("rs must be positive")
    grid, (source, output) = _window(t, [vs, vout], window)
    count = grid.size
    source_spectrum = np.abs(np.fft.rfft(source)) * 2 / count
    output_spectrum = np.abs(np.fft.rfft(output)) * 2 / count
    source_spectrum[0] = 0

    # two largest source lines, not neighbours
    first = int(np.argmax(source_spectrum))
    rest = source_spectrum.copy()
    rest[max(first - 1, 0):first + 2] = 0
    second = int(np.argmax(rest))
    if source_spectrum[first] == 0 or source_spectrum[second] < 0.1 * source_spectrum[first]:
        raise ValueError("two tones not found in the source")
    low, high = sorted((first, second))
    if 2 * low - high < 1 or 2 * high - low >= source_spectrum.size:
        raise ValueError("third-order lines fall outside the spectrum")

    # Leakage into the next bins shows tones that are not whole cycles of the window.
    for tone in (low, high):
        if max(source_spectrum[tone - 1], source_spectrum[tone + 1]) > 1e-2 * source_spectrum[tone]:
            raise ValueError("the window does not hold whole cycles of both tones")

    pin_dbm = (_dbm(source_spectrum[low] ** 2 / (8 * rs)) + _dbm(source_spectrum[high] ** 2 / (8 * rs))) / 2
    sides = []
    for tone, product in ((low, 2 * low - high), (high, 2 * high - low)):
        if output_spectrum[product] == 0 or output_spectrum[tone] == 0:
            raise ValueError("no fundamental or third-order line in the output")
        sides.append(pin_dbm + 10 * math.log10(output_spectrum[tone] / output_spectrum[product]))
    return TwoTone(min(sides), pin_dbm, low / window, high / window, *sides)


def two_tone_iip3_dbm(t, vs, vout, window=200e-9, rs=50.0):
    return two_tone(t, vs, vout, window, rs).iip3_dbm


# compression

def step_gains(t, vs, vout, f, ends, cycles, rs=50.0):
    """Available input power (dBm) and gain v(out) / (EMF / 2) (dB) of each step of a stepped tone.

    Each step is measured over the `cycles` whole periods that end at its entry of `ends`.
    """
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    if not (f > 0 and rs > 0):
        raise ValueError("f and rs must be positive")
    t = _finite(t, "time").astype(float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("time must be a non-decreasing vector of at least two points")
    vs, vout = (_finite(signal, "signal").astype(float) for signal in (vs, vout))
    _same_length(t, vs, vout)
    ends = _finite(ends, "ends").astype(float)
    if ends.ndim != 1:
        raise ValueError("ends must be a list of times")

    duration = cycles / f
    levels, gains = [], []
    for end in ends:
        slack = duration * 1e-6
        if end > t[-1] + slack or end - duration < t[0] - slack:
            raise ValueError(f"step ending at {end:.4g} s lies outside the record")
        # from the last point at or before the window's start, so that the piece spans it whole
        first = max(int(np.searchsorted(t, end - duration + slack, side="right")) - 1, 0)
        last = int(np.searchsorted(t, end + slack, side="right"))
        piece = slice(first, last)
        grid, (source, output) = _window(t[piece], [vs[piece], vout[piece]], duration)
        amplitude = abs(_line(grid, source, f))
        if amplitude == 0:
            raise ValueError(f"no source tone in the step ending at {end:.4g} s")
        levels.append(_dbm(amplitude**2 / (8 * rs)))
        gains.append(20 * math.log10(abs(_line(grid, output, f)) / (amplitude / 2)))
    return np.array(levels), np.array(gains)


def p1db_dbm(levels_dbm, gains_db, flat_db=0.1):
    """Input power where the gain has fallen 1 dB below its small-signal value.

    The two lowest levels give the small-signal gain and must agree within flat_db. Between the last
    level above the 1 dB point and the first below it the gain is taken as linear in dB.
    """
    levels = _finite(levels_dbm, "levels").astype(float)
    gains = _finite(gains_db, "gains").astype(float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("need at least three levels")
    _same_length(levels, gains)
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise ValueError("two steps at the same level")
    if abs(gains[1] - gains[0]) > flat_db:
        raise ValueError(f"the lowest levels are not small-signal: the gain moves {gains[1] - gains[0]:.3g} dB")

    target = gains[0] - 1
    below = np.nonzero(gains <= target)[0]
    if below.size == 0:
        raise ValueError(f"the gain never falls 1 dB (least drop {gains[0] - gains.min():.3g} dB)")
    i = below[0]
    share = (gains[i - 1] - target) / (gains[i - 1] - gains[i])
    return float(levels[i - 1] + share * (levels[i] - levels[i - 1]))


# loop gain

def phase_margin(freq, lg_re, lg_im):
    """(phase margin in degrees, unity-gain frequency in Hz) of a loop gain T with the closed loop as 1/(1 + T)."""
    freq = _scale(freq, "freq")
    gain = _finite(lg_re, "lg_re").astype(float) + 1j * _finite(lg_im, "lg_im").astype(float)
    _same_length(freq, gain)
    if gain[0].real <= 0:
        raise ValueError("loop gain is not positive at the lowest frequency (probe sign?)")

    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise ValueError("loop gain starts below 1")
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise ValueError("loop gain never falls through 1")

    i = falling[0]
    # A loop gain that comes back above 1, or a margin past 180 degrees, is a broken solve or a
    # conditionally stable loop; either way one crossing does not describe it.
    if np.any(magnitude[i + 1:] >= 1):
        raise ValueError("loop gain rises through 1 again above the first crossing")
    phase = np.unwrap(np.angle(gain))
    share = -math.log(magnitude[i]) / math.log(magnitude[i + 1] / magnitude[i])
    log_ugf = math.log(freq[i]) + share * math.log(freq[i + 1] / freq[i])
    margin = 180 + math.degrees(phase[i] + share * (phase[i + 1] - phase[i]))
    if not -180 < margin <= 180:
        raise ValueError(f"phase margin of {margin:.1f} degrees: the phase is not continuous")
    return margin, math.exp(log_ugf)


# settling

def settle_time(t, y, tol=0.01):
    """Time from t[0] until y stays within tol of its step (final value less first) around the final value."""
    t = _scale(t, "time")
    y = _finite(y, "signal").astype(float)
    _same_length(t, y)
    if not 0 < tol < 1:
        raise ValueError("tol must lie between 0 and 1")
    final = y[-1]
    band = tol * abs(final - y[0])
    if band == 0:
        raise ValueError("signal has no step to settle")

    outside = np.nonzero(np.abs(y - final) > band)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    error_out, error_in = abs(y[i] - final), abs(y[i + 1] - final)
    settled = t[i] + (t[i + 1] - t[i]) * (error_out - band) / (error_out - error_in)
    elapsed = settled - t[0]
    if t[-1] - t[0] < 1.2 * elapsed:
        raise ValueError(f"record ends at {t[-1] - t[0]:.4g} s, under 1.2 x the settling time {elapsed:.4g} s")
    return float(elapsed)


def time_under(t, y, level):
    """Time from t[0] until |y| falls under level for good, interpolated between the samples either side."""
    t = _scale(t, "time")
    y = np.abs(_finite(y, "signal").astype(float))
    _same_length(t, y)
    if not level > 0:
        raise ValueError("level must be positive")

    above = np.nonzero(y >= level)[0]
    if above.size == 0:
        return 0.0
    i = above[-1]
    if i == y.size - 1:
        raise ValueError(f"signal ends at {y[-1]:.3g}, never under {level:.3g}")
    crossed = t[i] + (t[i + 1] - t[i]) * (y[i] - level) / (y[i] - y[i + 1])
    elapsed = crossed - t[0]
    # the record must show the signal staying under for as long again as it took to get there
    if t[-1] - t[0] < 2 * elapsed:
        raise ValueError(f"record ends at {t[-1] - t[0]:.4g} s, under twice the time {elapsed:.4g} s to fall under "
                         f"{level:.3g}")
    return float(elapsed)


def peak(y):
    return float(np.max(_finite(y, "signal")))
