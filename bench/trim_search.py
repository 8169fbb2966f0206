import math
import re

# CORE'S TRIM
# R(code) = (100 + code) LSB of R0 / 127, so that the untrimmed code 27 gives R0.
CODES = range(64)
UNTRIMMED_CODE = 27
FIXED_LSB = 100
UNTRIMMED_LSB = 127
TARGET_MHZ = 33.5               # the untrimmed UGF at tt, so that a typical die keeps its code
UGF_EXPONENT = 0.87             # UGF goes as R^-0.87 over the crossings
CONFIRM_RUNS = 3                # runs after the untrimmed one

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    pass


def resistance(code):
    """R(code) as a share of the untrimmed R, switches left out."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError("code %r is not one of 0 to 63" % (code,))
    return (FIXED_LSB + code) / UNTRIMMED_LSB


def ugf_of(value):
    """A measured UGF in MHz; a missing or garbled one fails."""
    if value is None:
        raise TrimError("the run gave no UGF")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TrimError("UGF %r is not a positive number" % (value,))
    return float(value)


def point_of(point):
    code, ugf = point
    resistance(code)
    return code, ugf_of(ugf)


# PREDICTION

def crossing(first, second=None, target_mhz=TARGET_MHZ):
    """The code, as a fraction, at which the UGF meets the target: from one point with UGF ~ R^-0.87, or
    from two points with the exponent that they show."""
    code, ugf = point_of(first)
    exponent = -UGF_EXPONENT
    if second is not None:
        other, other_ugf = point_of(second)
        if other == code:
            raise TrimError("two points at code %d" % code)
        exponent = math.log(other_ugf / ugf) / math.log(resistance(other) / resistance(code))
        # A UGF that does not fall as R rises has no crossing to aim at.
        if not exponent < 0:
            raise TrimError("UGF rises from code %d to %d" % (min(code, other), max(code, other)))
    # Held within e^+-3 of R, far past the range, so that a near-flat pair cannot overflow.
    log_share = max(-3.0, min(3.0, math.log(ugf_of(target_mhz) / ugf) / exponent))
    return (FIXED_LSB + code) * math.exp(log_share) - FIXED_LSB


def predict_code(ugf_mhz, target_mhz=TARGET_MHZ):
    """The code predicted from the untrimmed UGF. A prediction beyond 0 to 63 fails."""
    code = int(math.floor(crossing((UNTRIMMED_CODE, ugf_mhz), target_mhz=target_mhz) + 0.5))
    if code not in CODES:
        raise TrimError("UGF %.4g MHz needs code %d, outside 0 to 63" % (ugf_mhz, code))
    return code


# BRACKET

def bracket(points, target_mhz=TARGET_MHZ):
    """(c, c + 1) of the measured points {code: UGF} where UGF(c) is at or above the target and UGF(c + 1)
    below it, or None. Two such pairs mean a UGF that is not monotonic in the code, and fail."""
    found = [(code, code + 1) for code in sorted(points)
             if code + 1 in points and points[code] >= target_mhz > points[code + 1]]
    if len(found) > 1:
        raise TrimError("codes %s each bracket %.4g MHz" % (found, target_mhz))
    return found[0] if found else None


def check_range(points, target_mhz=TARGET_MHZ):
    """Fails where an end code shows that the target lies outside the range."""
    low, high = CODES[0], CODES[-1]
    if low in points and points[low] < target_mhz:
        raise TrimError("UGF %.4g MHz at code %d is below %.4g MHz: the die is slower than the range"
                        % (points[low], low, target_mhz))
    if high in points and points[high] >= target_mhz:
        raise TrimError("UGF %.4g MHz at code %d is at or above %.4g MHz: the die is faster than the range"
                        % (points[high], high, target_mhz))


def _code_to_run(points, goal, target_mhz):
    """The unmeasured member of the bracket around a fractional goal code nearer to it, or an end code."""
    low = min(CODES[-1] - 1, max(CODES[0], int(math.floor(goal))))
    pair = (low, low + 1)
    for code in sorted(pair, key=lambda code: abs(code - goal)):
        if code not in points:
            return code
    # Both measured and no bracket: the measurements overrule the fit, one code further out.
    code = low + 2 if points[low + 1] >= target_mhz else low - 1
    if code not in CODES or code in points:
        raise TrimError("no unmeasured code next to %s" % (pair,))
    return code


def next_code(first, second, target_mhz=TARGET_MHZ, measured=()):
    """The next code to run from two measured (code, UGF) points: the unmeasured member of the bracket
    around their crossing nearer to it, or the end code when the crossing lies beyond one."""
    first, second = point_of(first), point_of(second)
    points = dict((first, second))
    points.update(point_of(point) for point in measured)
    check_range(points, target_mhz)
    if bracket(points, target_mhz):
        raise TrimError("codes %s already bracket %.4g MHz" % (bracket(points, target_mhz), target_mhz))
    return _code_to_run(points, crossing(first, second, target_mhz), target_mhz)


def nearest_code(first, second, target_mhz=TARGET_MHZ):
    """The code of a bracket whose UGF is nearer the target; at equal distance, the one above it."""
    (code, ugf), (other, other_ugf) = sorted((point_of(first), point_of(second)))
    if other != code + 1 or not ugf >= target_mhz > other_ugf:
        raise TrimError("(%d, %.4g) and (%d, %.4g) do not bracket %.4g MHz"
                        % (code, ugf, other, other_ugf, target_mhz))
    return code if ugf - target_mhz <= target_mhz - other_ugf else other


def step_pct(first, second):
    """100 (UGF(c) - UGF(c + 1)) / UGF(c) of two neighbouring codes, positive when the code raises R."""
    (code, ugf), (other, other_ugf) = sorted((point_of(first), point_of(second)))
    if other != code + 1:
        raise TrimError("codes %d and %d are not neighbours" % (code, other))
    return 100.0 * (ugf - other_ugf) / ugf


# SEARCH

class Search:
    """The outcome of a search: the measured points {code: UGF}, and the chosen code with its bracket, or
    the reason why none was chosen."""

    def __init__(self, points, target_mhz, code=None, pair=None, reason=""):
        self.points = points
        self.target_mhz = target_mhz
        self.code = code
        self.pair = pair
        self.reason = reason

    def held_code(self):
        """The code to hold over supply and temperature: the chosen one, or else the measured code
        nearest the target, so that a failed search still shows its figures; None without one."""
        if self.code is not None:
            return self.code
        if not self.points:
            return None
        return min(self.points, key=lambda code: abs(math.log(self.points[code] / self.target_mhz)))


def search(run, target_mhz=TARGET_MHZ, confirm_runs=CONFIRM_RUNS):
    """Runs the untrimmed code, predicts, and confirms in at most confirm_runs more runs. run(code) gives
    the UGF in MHz, or None where the run withheld it. A target that cannot be bracketed, or a missing or
    garbled UGF, gives no code."""
    points = {}
    try:
        points[UNTRIMMED_CODE] = ugf_of(run(UNTRIMMED_CODE))
        goal = crossing((UNTRIMMED_CODE, points[UNTRIMMED_CODE]), target_mhz=target_mhz)
        code = _code_to_run(points, goal, target_mhz)
        for attempt in range(1, confirm_runs + 1):
            points[code] = ugf_of(run(code))
            check_range(points, target_mhz)
            pair = bracket(points, target_mhz)
            if pair:
                return Search(points, target_mhz, nearest_code(*((c, points[c]) for c in pair), target_mhz), pair)
            if attempt < confirm_runs:
                first, second = sorted(points.items(), key=lambda point: abs(math.log(point[1] / target_mhz)))[:2]
                code = next_code(first, second, target_mhz, points.items())
        return Search(points, target_mhz, reason="no bracket after %d runs" % len(points))
    except TrimError as error:
        return Search(points, target_mhz, reason=str(error))


# RUN LOGS

def read_run(log):
    """The figures of one ota_ac run: {ugf_mhz, cm_margin_mv, tail_ua}. A run whose deck withheld its
    figures (ramp and operating point apart, or no window) gives an empty dict; a garbled one fails."""
    figures = {}
    for name in ("ugf_mhz", "cm_margin_mv"):
        found = re.findall(r"^%s = *(.*?)\s*$" % name, log, re.MULTILINE)
        if len(found) > 1:
            raise TrimError("%s printed %d times" % (name, len(found)))
        if found:
            if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
                raise TrimError("%s is not a number: %r" % (name, found[0]))
            figures[name] = float(found[0])
    tails = re.findall(r"^tail current: operating point (\S+) A,? end of ramp (\S+) A\s*$", log, re.MULTILINE)
    if len(tails) != 1:
        raise TrimError("the run printed its tail current %d times" % len(tails))
    if not all(re.fullmatch(NUMBER, text) and math.isfinite(float(text)) for text in tails[0]):
        raise TrimError("tail current is not a number: %r" % (tails[0],))
    if set(figures) == {"ugf_mhz", "cm_margin_mv"}:
        figures["tail_ua"] = abs(float(tails[0][0])) * 1e6
        return figures
    if figures:
        raise TrimError("the run printed only %s" % ", ".join(sorted(figures)))
    return {}


# CODE SWEEP
# A code's R is read as V(SRC) over the tail current, which copies the current through R, so that switch
# resistance and section mismatch are in it. Operating point and ramp must agree as in ota_ac.
AGREEMENT = 0.01
LEAST_TAIL_A = 1e-6


def read_sweep(log):
    """{code: (ugf_mhz, tail_op_a, tail_ramp_a, src_v)} of the lines 'sweep_point CODE UGF TAIL_OP TAIL_RAMP
    SRC', with nan for a UGF printed as none. A garbled or repeated line fails."""
    points = {}
    for line in log.split("\n"):
        if not line.startswith("sweep_point"):
            continue
        words = line.split()
        if len(words) != 6 or not re.fullmatch(r"\d+", words[1]):
            raise TrimError("garbled sweep line %r" % line)
        code = int(words[1])
        resistance(code)
        if code in points:
            raise TrimError("code %d printed twice" % code)
        values = []
        for index, word in enumerate(words[2:]):
            if index == 0 and word == "none":
                values.append(math.nan)
            elif re.fullmatch(NUMBER, word) and math.isfinite(float(word)):
                values.append(float(word))
            else:
                raise TrimError("garbled sweep line %r" % line)
        points[code] = tuple(values)
    return points


def sweep_faults(points):
    """Why each code of a sweep cannot be used: missing, no UGF, too little current, ramp apart."""
    faults = {}
    for code in CODES:
        if code not in points:
            faults[code] = "missing"
            continue
        ugf, tail_op, tail_ramp, src = points[code]
        if not ugf > 0:
            faults[code] = "no UGF"
        elif not (tail_op >= LEAST_TAIL_A and src > 0):
            faults[code] = "core off"
        elif abs(tail_ramp - tail_op) > AGREEMENT * tail_op:
            faults[code] = "operating point and ramp apart"
    return faults


def sweep_steps(points):
    """[(code, R step %, UGF step %, current step %)] from each code to the next. The R step is
    100 (R(c + 1) / R(c) - 1); the UGF step 100 (UGF(c) - UGF(c + 1)) / UGF(c); the current step
    100 (sqrt(I(c) / I(c + 1)) - 1), since I goes as R^-2. Each is positive when the code raises R."""
    faults = sweep_faults(points)
    if faults:
        raise TrimError("the sweep is not whole: " + ", ".join("code %d %s" % item for item in sorted(faults.items())))
    steps = []
    for code in CODES[:-1]:
        ugf, tail, _, src = points[code]
        next_ugf, next_tail, _, next_src = points[code + 1]
        steps.append((code, 100.0 * ((next_src / next_tail) / (src / tail) - 1.0),
                      100.0 * (ugf - next_ugf) / ugf, 100.0 * (math.sqrt(tail / next_tail) - 1.0)))
    return steps


def sweep_figures(points):
    """The sweep's figures: the largest step of R in magnitude and its code, the smallest, the largest UGF
    and current steps, whether R rises and UGF falls at every code, and R at the ends against the
    untrimmed code."""
    steps = sweep_steps(points)
    largest = max(steps, key=lambda step: abs(step[1]))
    r_untrimmed = points[UNTRIMMED_CODE][3] / points[UNTRIMMED_CODE][1]
    return {
        "sweep_largest_step_pct": abs(largest[1]),
        "sweep_largest_step_code": largest[0],
        "sweep_smallest_step_pct": min(step[1] for step in steps),
        "sweep_largest_ugf_step_pct": max(abs(step[2]) for step in steps),
        "sweep_largest_current_step_pct": max(abs(step[3]) for step in steps),
        "sweep_monotonic": int(all(step[1] > 0 and step[2] > 0 for step in steps)),
        "sweep_r_lowest": points[CODES[0]][3] / points[CODES[0]][1] / r_untrimmed,
        "sweep_r_highest": points[CODES[-1]][3] / points[CODES[-1]][1] / r_untrimmed,
        "sweep_ugf_lowest_code_mhz": points[CODES[0]][0],
        "sweep_ugf_highest_code_mhz": points[CODES[-1]][0],
    }
