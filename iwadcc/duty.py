import numpy as np

from .measure import MeasureError, crossings, duty, pulse_widths


def transition_times(time, value, low, high, edge="rise"):
    """Low-to-high (rise) or high-to-low (fall) transition times of every whole edge."""
    if not low < high:
        raise MeasureError("low level must be under the high level")
    if edge == "rise":
        starts, stops = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    elif edge == "fall":
        starts, stops = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")
    else:
        raise MeasureError(f"unknown edge '{edge}'")
    widths = []
    for start in starts:
        later = stops[stops > start]
        if len(later):
            widths.append(later[0] - start)
    if not widths:
        raise MeasureError(f"no whole {edge} edge found")
    return np.array(widths)


def delays(time, source, target, level, source_edge="rise", target_edge="rise"):
    """Delay from each SOURCE edge to the first TARGET edge after it."""
    starts = crossings(time, source, level, source_edge)
    stops = crossings(time, target, level, target_edge)
    found = []
    for start in starts:
        later = stops[stops > start]
        if len(later):
            found.append(later[0] - start)
    if not found:
        raise MeasureError("no edge pair found")
    return np.array(found)


def code_steps(duties):
    """Duty change from each code to the next, in code order."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 2 or not np.all(np.isfinite(duties)):
        raise MeasureError("need two finite duties or more")
    return np.diff(duties)


def largest_step_near(duties, center=0.5, window=0.05):
    """Largest duty step between adjacent codes with either end within WINDOW of CENTER."""
    duties = np.asarray(duties, dtype=float)
    steps = np.abs(code_steps(duties))
    near = (np.abs(duties[:-1] - center) <= window) | (np.abs(duties[1:] - center) <= window)
    if not np.any(near):
        raise MeasureError(f"no code gives a duty within {window} of {center}")
    return float(steps[near].max())


def is_monotonic(duties):
    steps = code_steps(duties)
    return bool(np.all(steps >= 0) or np.all(steps <= 0))


def capped_pulse(duty, period, edge):
    """Edge time and flat top of a pulse source whose half-swing crossings are DUTY of PERIOD apart.
    The edge is cut to half the shorter phase, so the pulse keeps its shape at any duty."""
    if not 0 < duty < 1 or not period > 0 or not edge > 0:
        raise MeasureError(f"no pulse of duty {duty} over a period of {period} with {edge} edges")
    ramp = min(edge, duty * period / 2, (1 - duty) * period / 2)
    return ramp, duty * period - ramp


def running_duty(time, value, level, cycles=3):
    """Duty of a clock that must be running: fewer than CYCLES whole cycles is a stopped clock and fails."""
    rises = crossings(time, value, level, "rise")
    if len(rises) < cycles + 1:
        raise MeasureError(f"clock stopped: {len(rises)} rising edges, {cycles + 1} needed")
    return duty(time, value, level, skip=0)


def pulse_width_difference(time, value, level, period):
    """Mean high time less mean low time over whole pulses, as a share of PERIOD."""
    if not period > 0:
        raise MeasureError("period must be positive")
    highs, lows = pulse_widths(time, value, level)
    if len(highs) < 3 or len(lows) < 3:
        raise MeasureError(f"{len(highs)} high and {len(lows)} low pulses found, 3 of each needed")
    return float((np.mean(highs) - np.mean(lows)) / period)


SCALE_TOP = 135


def tuner_setting(code):
    """Tuner lines for a signed code on the search scale, N side positive. A side has 64 fine codes with no range
    leg, 64 with leg A and 8 with legs A and B; leg B is selected by the side's range line with the other side's
    top bit."""
    size = abs(int(code))
    if size > SCALE_TOP:
        raise MeasureError(f"code {code} is beyond the scale of {SCALE_TOP}")
    fine, legs = size & 63, size >> 6
    near, far = (fine, 32 if legs == 2 else 0)
    if code >= 0:
        return {"tn": near, "tp": far, "rn": int(legs > 0), "rp": 0}
    return {"tn": far, "tp": near, "rn": 0, "rp": int(legs > 0)}


def scale_code(tn, tp, rn, rp):
    """The signed search-scale code of a tuner setting, the inverse of tuner_setting."""
    if rn or rp:
        near, far = (tn, tp) if rn else (tp, tn)
        if (rn and rp) or far not in (0, 32):
            raise MeasureError(f"tn {tn} tp {tp} rn {rn} rp {rp} is no setting of the search scale")
        size = 64 * (2 if far else 1) + near
        if size > SCALE_TOP:
            raise MeasureError(f"tn {tn} tp {tp} rn {rn} rp {rp} is beyond the scale of {SCALE_TOP}")
        return size if rn else -size
    if tn and tp:
        raise MeasureError(f"tn {tn} and tp {tp} both set")
    return tn - tp


def search_reach(pairs):
    """Search figures over calibrations PAIRS [(code_a, code_b, final), ...] on the signed scale: the largest
    search end, each swap state's offset as half the gap of its pair (rms), the largest applied code plus
    three of that rms, and both margins to the scale's top, in codes."""
    if not pairs:
        raise MeasureError("no calibration to read the searches from")
    ends, offsets, applied = [], [], []
    for pair in pairs:
        if len(pair) != 3:
            raise MeasureError(f"{pair} is no (code_a, code_b, final) triple")
        try:
            code_a, code_b, final = (int(value) for value in pair)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{pair} holds no codes") from error
        if max(abs(code_a), abs(code_b), abs(final)) > SCALE_TOP:
            raise MeasureError(f"codes {pair} are beyond the scale of {SCALE_TOP}")
        ends += [abs(code_a), abs(code_b)]
        offsets.append((code_a - code_b) / 2)
        applied.append(abs(final))
    rms = float(np.sqrt(np.mean(np.square(offsets))))
    needed = max(applied) + 3 * rms
    return {"search_code_max": max(ends), "search_top_margin_codes": SCALE_TOP - max(ends),
            "offset_codes_rms": rms, "needed_codes": needed, "needed_top_margin_codes": SCALE_TOP - needed}


BUSES = {"r": 5, "tn": 6, "tp": 6}
BITS = ("rp", "rn", "swap", "cal_en", "done", "busy", "duty_low", "duty_high")


def decode_trace(time, signals, edges, level, after=1e-9, before=0.2e-9):
    """The logic's view at each reference edge: its outputs AFTER the edge, dec and both_high just BEFORE it."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time must be a sorted 1-d array")
    needed = [f"{bus}{bit}" for bus, width in BUSES.items() for bit in range(width)] + list(BITS) + ["dec", "both_high"]
    missing = [name for name in needed if name not in signals]
    if missing:
        raise MeasureError(f"trace lacks {', '.join(missing)}")
    if edges[0] - before < time[0] or edges[-1] + after > time[-1]:
        raise MeasureError("trace does not cover every edge")

    def bit(name, at):
        return int(np.interp(at, time, signals[name]) > level)

    trace = []
    for edge in edges:
        state = {bus: sum(bit(f"{bus}{index}", edge + after) << index for index in range(width))
                 for bus, width in BUSES.items()}
        state.update({name: bit(name, edge + after) for name in BITS})
        state["range"] = state["rp"] << 1 | state["rn"]
        state["dec"] = bit("dec", edge - before)
        state["both_high"] = bit("both_high", edge - before)
        trace.append(state)
    return trace


class Calibration:
    """What one calibration did, read from its trace: the SAR steps, each search's end code on the signed
    search scale (N side positive), the applied code and the flags."""

    WARM = 1
    SAR_STEPS = 5
    STAGES = 9
    SEARCH_STEPS = 2 * STAGES

    def __init__(self, sar_log, r, code_a, code_b, final, duty_low, duty_high):
        self.sar_log = sar_log
        self.r = r
        self.code_a, self.code_b = code_a, code_b
        self.final = final
        self.duty_low, self.duty_high = duty_low, duty_high

    @staticmethod
    def _end(trace, edge, high_first):
        state, before = trace[edge], trace[edge - 2]
        trial = abs(scale_code(state["tn"], state["tp"], state["rn"], state["rp"]))
        kept = (trace[edge + 1]["dec"] ^ state["swap"]) == high_first
        # a trial above the top is made at the top; when the search already holds the top, its last two
        # trials are both the top and a last decision against it keeps the top
        if trial == SCALE_TOP and abs(scale_code(before["tn"], before["tp"], before["rn"], before["rp"])) == SCALE_TOP:
            return SCALE_TOP
        return trial if kept else trial - 1

    @classmethod
    def from_trace(cls, trace, start):
        first_trial = start + cls.WARM
        duty_start = first_trial + cls.SAR_STEPS + 1
        final = duty_start + cls.SEARCH_STEPS
        if len(trace) <= final:
            raise MeasureError(f"trace holds {len(trace)} edges, {final + 1} needed")
        if not trace[start]["cal_en"] or not trace[final - 1]["cal_en"] or trace[final]["cal_en"]:
            raise MeasureError("cal_en is not high from the start edge to the last search step")
        if not trace[final]["done"]:
            raise MeasureError("done is not high after the last search step")

        sar_log = [(trace[edge]["r"], trace[edge + 1]["both_high"]) for edge in range(first_trial, first_trial + cls.SAR_STEPS)]
        codes = []
        for search in (0, 1):
            sign_edge = duty_start + search
            if trace[sign_edge]["swap"] != search:
                raise MeasureError(f"swap is {trace[sign_edge]['swap']} in search {search}")
            high_first = trace[sign_edge + 1]["dec"] ^ search
            end = cls._end(trace, duty_start + 2 * (cls.STAGES - 1) + search, high_first)
            codes.append(-end if high_first else end)
        closing = trace[final]
        applied = scale_code(closing["tn"], closing["tp"], closing["rn"], closing["rp"])
        return cls(sar_log, closing["r"], codes[0], codes[1], applied, bool(closing["duty_low"]),
                   bool(closing["duty_high"]))

