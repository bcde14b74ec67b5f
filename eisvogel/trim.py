"""Production trim of the body-bias code at 1.2 V and 27 C."""

import math
from dataclasses import dataclass

CODE_LOW = 4
CODE_HIGH = 12
CODES = 16


def nearest_code(i_low, i_high, target, code_low=CODE_LOW, code_high=CODE_HIGH, codes=CODES):
    """(code, reached, code_float) from currents at two codes, log(I) taken as linear in the code.

    A target beyond the end codes gives the end code with reached = 0.
    """
    for name, value in (("i_low", i_low), ("i_high", i_high), ("target", target)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")
    if not i_high > i_low:
        raise ValueError(f"current must rise with the code, got {i_low} at {code_low} and {i_high} at {code_high}")
    if not 0 <= code_low < code_high <= codes - 1:
        raise ValueError("measured codes must lie inside the code range")

    slope = (math.log(i_high) - math.log(i_low)) / (code_high - code_low)
    code_float = code_low + (math.log(target) - math.log(i_low)) / slope

    # Small slack keeps a target that equals an end code's current reachable.
    if code_float < -1e-9:
        return 0, 0, code_float
    if code_float > codes - 1 + 1e-9:
        return codes - 1, 0, code_float
    code = min(max(math.floor(code_float + 0.5), 0), codes - 1)
    return code, 1, code_float


@dataclass(frozen=True)
class TrimResult:
    code: int
    trim_reached: int
    idd_low_ma: float
    idd_high_ma: float
    code_float: float
    gain_db: float
    gain_ok: bool


def production_trim(measure_idd, measure_gain, target_ma=1.40, gain_min_db=10.0):
    """The tester's trim: supply current at codes 4 and 12, the nearest code, then one gain check.

    measure_idd(code) returns mA, measure_gain(code) returns dB.
    """
    idd_low = float(measure_idd(CODE_LOW))
    idd_high = float(measure_idd(CODE_HIGH))
    code, reached, code_float = nearest_code(idd_low, idd_high, target_ma)

    gain = float(measure_gain(code))
    if not math.isfinite(gain):
        raise ValueError(f"gain check at code {code} is not a number")
    return TrimResult(code, reached, idd_low, idd_high, code_float, gain, gain >= gain_min_db)
