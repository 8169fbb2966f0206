import math
import re

T0_KELVIN = 300.15
ZERO_CELSIUS = 273.15

# KIT AND DRAWING
RSH_TYP = 260.0                 # ohm/sq, rppd typical
RSH_CORNER = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
CAP_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
UNIT_SQUARES = 8.365            # trim unit U, rppd 8.365u/1u
UNIT_LSB = 32
FIXED_LSB = 100                 # 3 U in series and 8 U in parallel
UNTRIMMED = 27
CODES = range(64)
TC1 = 170e-6                    # 1/K, res_rppd
TC2 = 0.4e-6                    # 1/K^2, res_rppd
C_LOAD = 1e-12                  # F, the client's cap_cmim

# A run's figures must agree with its transient within this share, and carry at least this current.
AGREEMENT = 0.01
LEAST_CURRENT = 1e-6

# The model's fitted set, in the order that its bench prints it, and the names under which the model
# bench prints a fresh fit of each.
SET_NAMES = ("i_ref", "n_temp", "n_curve", "r_exponent", "r_exponent_temp", "supply_slope", "k_gm", "k_temp",
             "gm_exponent", "k_supply", "c_parasitic", "c_temp", "c_supply", "rsh", "cap_scale")
FIT_FIGURES = {"i_ref": "fit_i_ref_a", "n_temp": "fit_n_temp", "n_curve": "fit_n_curve",
               "r_exponent": "fit_r_exponent", "r_exponent_temp": "fit_r_exponent_temp_per_k",
               "supply_slope": "fit_supply_slope_per_v", "k_gm": "fit_k_gm", "k_temp": "fit_k_temp_per_k",
               "gm_exponent": "fit_gm_exponent", "k_supply": "fit_k_supply_per_v",
               "c_parasitic": "fit_c_parasitic_f", "c_temp": "fit_c_temp_f_per_k",
               "c_supply": "fit_c_supply_f_per_v"}
PASSIVE_FIGURES = {"rsh": "rsh_ohm_sq", "cap_scale": "cap_scale"}

# The bench's copy of the model's laws must give the model's own figures within this share.
EQUATION_AGREEMENT = 1e-6


class FitError(Exception):
    pass


def resistance(temp_c, rsh, code=UNTRIMMED):
    """R at a trim code, switches left out: (100 + code) LSB of U / 32."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise FitError("trim code %r is not one of 0 to 63" % (code,))
    delta = temp_c - 27.0
    return rsh * UNIT_SQUARES / UNIT_LSB * (FIXED_LSB + code) * (1.0 + TC1 * delta + TC2 * delta * delta)


# Typical R at 27 C and the untrimmed code, against which the laws scale
R_REF = RSH_TYP * UNIT_SQUARES / UNIT_LSB * (FIXED_LSB + UNTRIMMED)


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


def read_run(log, code):
    """Core current, client gm and UGF (Hz) of one run at a trim code, once its operating point and
    transient agree and its TRIM pins carry that code."""
    if re.search(r"^Error", log, re.MULTILINE):
        raise FitError("ngspice reported an error")
    core_op = read_figure(log, "core_op_a")
    core_tran = read_figure(log, "core_tran_a")
    gm_op = read_figure(log, "gm_op_s")
    ugf = 1e6 * read_figure(log, "ugf_mhz")
    pins = read_figure(log, "trim_pins")
    if pins != code:
        raise FitError("TRIM pins read code %g, not %d" % (pins, code))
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


def parabola(xs, ys):
    """Least-squares a0, a1, a2 of y = a0 + a1 x + a2 x^2."""
    if len(xs) != len(ys) or len(set(xs)) < 3:
        raise FitError("a parabola needs three distinct points")
    sums = [sum(x ** power for x in xs) for power in range(5)]
    rows = [[sums[row + column] for column in range(3)] + [sum(y * x ** row for x, y in zip(xs, ys))]
            for row in range(3)]
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda row: abs(rows[row][pivot]))
        rows[pivot], rows[best] = rows[best], rows[pivot]
        for row in range(pivot + 1, 3):
            share = rows[row][pivot] / rows[pivot][pivot]
            rows[row] = [value - share * top for value, top in zip(rows[row], rows[pivot])]
    coefficients = [0.0, 0.0, 0.0]
    for row in (2, 1, 0):
        known = sum(rows[row][column] * coefficients[column] for column in range(row + 1, 3))
        coefficients[row] = (rows[row][3] - known) / rows[row][row]
    return tuple(coefficients)


def fit_supply(points):
    """Slope s of y = y(1.2 V) (1 + s (VDD - 1.2)) from (vdd, y) points of the core current or the gm."""
    intercept, slope = straight_line([v - 1.2 for v, _ in points], [y for _, y in points])
    if intercept <= 0.0:
        raise FitError("supply fit gives nothing at 1.2 V")
    return slope / intercept


def output_capacitance(gm, ugf):
    if gm <= 0.0 or ugf <= 0.0:
        raise FitError("client gm %g S or UGF %g Hz is not positive" % (gm, ugf))
    return gm / (2.0 * math.pi * ugf)


def fit_capacitance_supply(points):
    """Change per volt (F/V) of the client's output capacitance gm / (2 pi UGF) from (vdd, gm, UGF)."""
    _, slope = straight_line([vdd for vdd, _, _ in points], [output_capacitance(gm, ugf) for _, gm, ugf in points])
    return slope


def fit_exponent(points):
    """Exponent e of y ~ R^-e from (trim code, y) points at one temperature and supply."""
    for code, value in points:
        if value <= 0.0:
            raise FitError("nothing at code %r" % (code,))
    _, slope = straight_line([math.log(resistance(27.0, RSH_TYP, code)) for code, _ in points],
                             [math.log(value) for _, value in points])
    return -slope


def exponents_by_temperature(points):
    """Exponent of R at each temperature of (temp, trim code, y) points, in the order of the temperatures."""
    temperatures = sorted({temp_c for temp_c, _, _ in points})
    return [(temp_c, fit_exponent([(code, value) for other, code, value in points if other == temp_c]))
            for temp_c in temperatures]


def fit_exponent_temperature(points):
    """Exponent e at 27 C and its change per kelvin from (temp, trim code, y) points at one supply."""
    exponents = exponents_by_temperature(points)
    return straight_line([temp_c - 27.0 for temp_c, _ in exponents], [exponent for _, exponent in exponents])


def fit_mean_exponent(points):
    """Exponent of R over the temperatures of (temp, trim code, y) points, each temperature weighed alike."""
    exponents = exponents_by_temperature(points)
    return sum(exponent for _, exponent in exponents) / len(exponents)


def fit_temperature(points, vdd, slope, exponent, exponent_temp, rsh):
    """I_ref, n and its curvature c of I = I_ref (T/T0)^(n + c ln(T/T0)) (R_ref/R(T))^(m + m_T (T - 27 C))
    (1 + s (VDD - 1.2)) from untrimmed (temp, current) points."""
    xs = []
    ys = []
    supply = 1.0 + slope * (vdd - 1.2)
    for temp_c, current in points:
        if current <= 0.0:
            raise FitError("no current at %g C" % temp_c)
        power = exponent + exponent_temp * (temp_c - 27.0)
        xs.append(math.log((temp_c + ZERO_CELSIUS) / T0_KELVIN))
        ys.append(math.log(current / supply) - power * math.log(R_REF / resistance(temp_c, rsh)))
    intercept, n_temp, n_curve = parabola(xs, ys)
    return math.exp(intercept), n_temp, n_curve


def fit_gm(points, vdd, k_supply, exponent, rsh):
    """K_GM and K_TEMP of gm = K_GM (1 + K_TEMP (T - 27 C)) (1 + k_s (VDD - 1.2)) (R_ref/R(T))^p / R_ref
    from untrimmed (temp, gm) points."""
    for temp_c, gm in points:
        if gm <= 0.0:
            raise FitError("no gm at %g C" % temp_c)
    supply = 1.0 + k_supply * (vdd - 1.2)
    intercept, slope = straight_line(
        [temp_c - 27.0 for temp_c, _ in points],
        [gm * R_REF * (resistance(temp_c, rsh) / R_REF) ** exponent / supply for temp_c, gm in points])
    if intercept <= 0.0:
        raise FitError("gm fit gives no gm at 27 C")
    return intercept, slope / intercept


def fit_capacitance(points, vdd, c_supply, cap_scale):
    """Capacitance at 27 C and 1.2 V on the client's output beside its cap_cmim, and its change per kelvin,
    from untrimmed (temp, gm, UGF) points at vdd."""
    intercept, slope = straight_line(
        [temp_c - 27.0 for temp_c, _, _ in points],
        [output_capacitance(gm, ugf) - c_supply * (vdd - 1.2) for _, gm, ugf in points])
    parasitic = intercept - C_LOAD * cap_scale
    if parasitic < 0.0:
        raise FitError("client output carries less than its cap_cmim")
    return parasitic, slope


# MODEL LAWS
# The same laws as krill_bias_model, for the fresh fit's figures.

def core_current(parameters, temp_c, vdd, code=UNTRIMMED):
    ratio = R_REF / resistance(temp_c, parameters["rsh"], code)
    kelvin = (temp_c + ZERO_CELSIUS) / T0_KELVIN
    t_power = parameters["n_temp"] + parameters["n_curve"] * math.log(kelvin)
    r_power = parameters["r_exponent"] + parameters["r_exponent_temp"] * (temp_c - 27.0)
    return (parameters["i_ref"] * kelvin ** t_power * ratio ** r_power
            * (1.0 + parameters["supply_slope"] * (vdd - 1.2)))


def client_gm(parameters, temp_c, vdd, code=UNTRIMMED):
    k_t = parameters["k_gm"] * (1.0 + parameters["k_temp"] * (temp_c - 27.0))
    ratio = R_REF / resistance(temp_c, parameters["rsh"], code)
    return k_t * (1.0 + parameters["k_supply"] * (vdd - 1.2)) * ratio ** parameters["gm_exponent"] / R_REF


def client_ugf(parameters, temp_c, vdd, code=UNTRIMMED):
    capacitance = (C_LOAD * parameters["cap_scale"] + parameters["c_parasitic"]
                   + parameters["c_temp"] * (temp_c - 27.0) + parameters["c_supply"] * (vdd - 1.2))
    return client_gm(parameters, temp_c, vdd, code) / (2.0 * math.pi * capacitance)


def model_figures(parameters, point):
    """Core current, client gm and UGF of the laws at a (temp, vdd, code) point."""
    return tuple(law(parameters, *point) for law in (core_current, client_gm, client_ugf))


def check_laws(parameters, model):
    """The laws above, with the model's own set, against the model's (i_core, gm, UGF) at each
    (temp, vdd, code)."""
    for point, figures in model.items():
        for name, mine, theirs in zip(("core current", "gm", "UGF"), model_figures(parameters, point), figures):
            if not abs(mine - theirs) <= EQUATION_AGREEMENT * abs(theirs):
                raise FitError("%s at %g C, %g V, code %d: the model gives %.6e, the bench's laws %.6e"
                               % ((name,) + point + (theirs, mine)))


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
    """(temp, vdd, code) -> (i_core, gm, UGF) from the model bench's 'point' lines, after its own checks
    passed."""
    failures = re.findall(r"^model_failures = (\d+)$", log, re.MULTILINE)
    if failures != ["0"]:
        raise FitError("model bench failed its own checks")
    points = {}
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        if len(fields) != 10 or not all(re.fullmatch(NUMBER, f) for f in fields[1:]) \
                or not re.fullmatch(r"\d+", fields[3]):
            raise FitError("garbled model line: %r" % line)
        values = [float(field) for field in fields[1:]]
        if not all(math.isfinite(value) for value in values):
            raise FitError("model line is not finite: %r" % line)
        points[(values[0], values[1], int(fields[3]))] = (values[3], values[7], values[8])
    return points
