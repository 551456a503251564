import math
from dataclasses import dataclass, field

MAGNITUDE_MAX = 31
CAL_CYCLES = 32
A1 = 0.4


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int
    drift: float
    untrimmed_drift: float
    step: float
    out_of_range: bool
    beyond_full_scale: bool
    drifts: dict = field(default_factory=dict)


def checked(value, what="drift"):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{what} is not finite: {value!r}")
    return value


def drift_from_reads(first, second):
    # the reset step is in both reads, so only their difference is used
    return checked(second, "second read") - checked(first, "first read")


def offset_from_drift(drift, cycles=CAL_CYCLES, a1=A1):
    return checked(drift) / (a1 * cycles)


def trim_bits(code):
    if not isinstance(code, int) or abs(code) > MAGNITUDE_MAX:
        raise TrimError(f"trim code out of range: {code!r}")
    magnitude = abs(code)
    bits = [(magnitude >> k) & 1 for k in range(5)]
    bits.append(1 if code < 0 else 0)
    return bits


def search(measure):
    """Signed code whose drift is nearest zero, for measure(code) -> drift.

    A positive code lowers the drift.
    """
    drifts = {}

    def read(code):
        if code not in drifts:
            drifts[code] = checked(measure(code))
        return drifts[code]

    untrimmed = read(0)
    if untrimmed == 0.0:
        return TrimResult(0, 0.0, 0.0, math.nan, False, False, drifts)
    sign = 1 if untrimmed > 0 else -1

    # successive approximation on the drift's sign
    magnitude = 0
    for bit in (16, 8, 4, 2, 1):
        trial = magnitude | bit
        if read(sign * trial) * sign > 0:
            magnitude = trial

    # round: compare with the next magnitude up
    if magnitude < MAGNITUDE_MAX:
        low, high = magnitude, magnitude + 1
    else:
        low, high = MAGNITUDE_MAX - 1, MAGNITUDE_MAX
    drift_low, drift_high = read(sign * low), read(sign * high)
    step = abs(drift_low - drift_high)
    best = low if abs(drift_low) <= abs(drift_high) else high
    drift = read(sign * best)

    beyond = read(sign * MAGNITUDE_MAX) * sign > 0 if magnitude == MAGNITUDE_MAX else False
    out_of_range = beyond and abs(drift) > step / 2
    return TrimResult(sign * best, drift, untrimmed, step, out_of_range, beyond, drifts)
