import math
import re

T0_KELVIN = 300.15
ZERO_CELSIUS = 273.15

# KIT AND DRAWING
RSH_TYP = 260.0                 # ohm/sq, rppd typical
RSH_CORNER = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
SQUARES = 33.2                  # four rppd segments of 8.3u/1u
TC1 = 170e-6                    # 1/K, res_rppd
TC2 = 0.4e-6                    # 1/K^2, res_rppd
C_LOAD = 1e-12                  # F, the client's cap_cmim

# A run's figures must agree with its transient within this share, and carry at least this current.
AGREEMENT = 0.01
LEAST_CURRENT = 1e-6

# The model's fitted set, in the order that its bench prints it, and the names under which the model
# bench prints a fresh fit of each.
SET_NAMES = ("i_ref", "n_temp", "supply_slope", "k_gm", "k_temp", "c_parasitic", "rsh", "cap_scale")
FIT_FIGURES = {"i_ref": "fit_i_ref_a", "n_temp": "fit_n_temp", "supply_slope": "fit_supply_slope_per_v",
               "k_gm": "fit_k_gm", "k_temp": "fit_k_temp_per_k", "c_parasitic": "fit_c_parasitic_f"}
PASSIVE_FIGURES = {"rsh": "rsh_ohm_sq", "cap_scale": "cap_scale"}

# The bench's copy of the model's laws must give the model's own figures within this share.
EQUATION_AGREEMENT = 1e-6


class FitError(Exception):
    pass


def resistance(temp_c, rsh):
    delta = temp_c - 27.0
    return rsh * SQUARES * (1.0 + TC1 * delta + TC2 * delta * delta)


# RESULTS OF ONE RUN

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_text(log, name):
    """The one finite number printed as 'name = number' in a log, as it was printed."""
    values = re.findall(r"^%s = (.*)$" % re.escape(name), log, re.MULTILINE)
    if len(values) != 1:
        raise FitError("%s printed %d times" % (name, len(values)))
    text = values[0].strip()
    if not re.fullmatch(NUMBER, text):
        raise FitError("%s is not a number: %r" % (name, text))
    if not math.isfinite(float(text)):
        raise FitError("%s is not finite" % name)
    return text


def read_figure(log, name):
    return float(read_text(log, name))


def read_run(log):
    """Core current, client gm and UGF (Hz) of one run, once its operating point and transient agree."""
    if re.search(r"^Error", log, re.MULTILINE):
        raise FitError("ngspice reported an error")
    core_op = read_figure(log, "core_op_a")
    core_tran = read_figure(log, "core_tran_a")
    gm_op = read_figure(log, "gm_op_s")
    ugf = 1e6 * read_figure(log, "ugf_mhz")
    if core_op < LEAST_CURRENT:
        raise FitError("core current %.3e A is below its working range" % core_op)
    if abs(core_tran - core_op) > AGREEMENT * core_op:
        raise FitError("transient %.4e A and operating point %.4e A disagree" % (core_tran, core_op))
    if gm_op <= 0.0 or ugf <= 0.0:
        raise FitError("client gm %.3e S or UGF %.3e Hz is not positive" % (gm_op, ugf))
    return core_op, gm_op, ugf


# FIT

def straight_line(xs, ys):
    """Least-squares intercept and slope."""
    if len(xs) != len(ys) or len(set(xs)) < 2:
        raise FitError("a line needs two distinct points")
    count = len(xs)
    x_mean = sum(xs) / count
    y_mean = sum(ys) / count
    spread = sum((x - x_mean) ** 2 for x in xs)
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return y_mean - slope * x_mean, slope


def fit_supply(points):
    """Slope s of I = I(1.2 V) (1 + s (VDD - 1.2)) from (vdd, current) points."""
    intercept, slope = straight_line([v - 1.2 for v, _ in points], [i for _, i in points])
    if intercept <= 0.0:
        raise FitError("supply fit gives no current at 1.2 V")
    return slope / intercept


def fit_temperature(points, vdd, slope, rsh):
    """I_ref and n of I = I_ref (T/T0)^n (R_typ(T0)/R(T))^2 (1 + s (VDD - 1.2)) from (temp, current)."""
    xs = []
    ys = []
    supply = 1.0 + slope * (vdd - 1.2)
    for temp_c, current in points:
        if current <= 0.0:
            raise FitError("no current at %g C" % temp_c)
        ratio = RSH_TYP * SQUARES / resistance(temp_c, rsh)
        xs.append(math.log((temp_c + ZERO_CELSIUS) / T0_KELVIN))
        ys.append(math.log(current / supply) - 2.0 * math.log(ratio))
    intercept, exponent = straight_line(xs, ys)
    return math.exp(intercept), exponent


def fit_gm(points, rsh):
    """K_GM and K_TEMP of gm = K_GM (1 + K_TEMP (T - 27 C)) / R(T) from (temp, gm) points."""
    for temp_c, gm in points:
        if gm <= 0.0:
            raise FitError("no gm at %g C" % temp_c)
    intercept, slope = straight_line([temp_c - 27.0 for temp_c, _ in points],
                                     [gm * resistance(temp_c, rsh) for temp_c, gm in points])
    if intercept <= 0.0:
        raise FitError("gm fit gives no gm at 27 C")
    return intercept, slope / intercept


def fit_parasitic(points, cap_scale):
    """Capacitance on the client's output beside its cap_cmim, from (gm, UGF) points."""
    if not points:
        raise FitError("no UGF to fit")
    total = sum(gm / (2.0 * math.pi * ugf) for gm, ugf in points) / len(points)
    parasitic = total - C_LOAD * cap_scale
    if parasitic < 0.0:
        raise FitError("client output carries less than its cap_cmim")
    return parasitic


# MODEL LAWS
# The same laws as krill_bias_model, for the fresh fit's figures.

def core_current(parameters, temp_c, vdd):
    ratio = RSH_TYP * SQUARES / resistance(temp_c, parameters["rsh"])
    return (parameters["i_ref"] * ((temp_c + ZERO_CELSIUS) / T0_KELVIN) ** parameters["n_temp"] * ratio ** 2
            * (1.0 + parameters["supply_slope"] * (vdd - 1.2)))


def client_ugf(parameters, temp_c):
    k_t = parameters["k_gm"] * (1.0 + parameters["k_temp"] * (temp_c - 27.0))
    gm = k_t / resistance(temp_c, parameters["rsh"])
    return gm / (2.0 * math.pi * (C_LOAD * parameters["cap_scale"] + parameters["c_parasitic"]))


def check_laws(parameters, model):
    """The laws above, with the model's own set, against the model's (i_core, UGF) at each (temp, vdd)."""
    for (temp_c, vdd), figures in model.items():
        ours = (core_current(parameters, temp_c, vdd), client_ugf(parameters, temp_c))
        for name, mine, theirs in zip(("core current", "UGF"), ours, figures):
            if not abs(mine - theirs) <= EQUATION_AGREEMENT * abs(theirs):
                raise FitError("%s at %g C, %g V: the model gives %.6e, the bench's laws %.6e"
                               % (name, temp_c, vdd, theirs, mine))


# COMPARISON

def largest_error(pairs):
    """Largest |model - transistors| / transistors in %, and the key where it falls."""
    worst = None
    for key, transistor, model in pairs:
        if not (transistor > 0.0 and math.isfinite(model)):
            raise FitError("no comparison at %s" % key)
        error = 100.0 * abs(model - transistor) / transistor
        if worst is None or error > worst[0]:
            worst = (error, key)
    if worst is None:
        raise FitError("nothing to compare")
    return worst


def drift_pct(shipped, fitted):
    """Shipped parameter above the fresh fit, in % of the fit's magnitude."""
    if fitted == 0.0 or not (math.isfinite(shipped) and math.isfinite(fitted)):
        raise FitError("no drift of %r from a fit of %r" % (shipped, fitted))
    return 100.0 * (shipped - fitted) / abs(fitted)


def read_model_set(log):
    """Corner and fitted set that the model bench printed on its one 'set' line."""
    lines = [line for line in log.splitlines() if line.startswith("set ")]
    if len(lines) != 1:
        raise FitError("model bench printed %d sets" % len(lines))
    fields = lines[0].split()
    if len(fields) != 2 + len(SET_NAMES) or not all(re.fullmatch(NUMBER, f) for f in fields[2:]):
        raise FitError("garbled set line: %r" % lines[0])
    values = [float(field) for field in fields[2:]]
    if not all(math.isfinite(value) for value in values):
        raise FitError("set line is not finite: %r" % lines[0])
    return fields[1], dict(zip(SET_NAMES, values))


def read_model_points(log):
    """(temp, vdd) -> (i_core, UGF) from the model bench's 'point' lines, after its own checks passed."""
    failures = re.findall(r"^model_failures = (\d+)$", log, re.MULTILINE)
    if failures != ["0"]:
        raise FitError("model bench failed its own checks")
    points = {}
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        if len(fields) != 9 or not all(re.fullmatch(NUMBER, f) for f in fields[1:]):
            raise FitError("garbled model line: %r" % line)
        points[(float(fields[1]), float(fields[2]))] = (float(fields[3]), float(fields[8]))
    return points
