import concurrent.futures
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit as fit  # noqa: E402

# The fit takes temperatures off the 15 C grid and trim codes at the ends of the range, so that the grid
# and the trimmed codes are compared at points that the fit never saw. The supply sweep lies at the
# corner's own temperature, which is an end of the range at ss_cold and ff_hot.
FIT_TEMPS = (-35.0, 27.0, 100.0)
GRID_TEMPS = tuple(-40.0 + 15.0 * step for step in range(10))
SUPPLY_POINTS = (1.08, 1.14, 1.2, 1.26, 1.32)
FIT_CODES = (0, fit.UNTRIMMED, 63)
END_TEMPS = (-40.0, 105.0)
END_SUPPLIES = (1.08, 1.32)

# The untrimmed code, and the codes that the trim bench chose for ss_cold and ff_hot on the extracted blocks
COMPARED_CODES = (fit.UNTRIMMED, 6, 55)
VCM = 0.76                      # V, the client's held common mode in the drift run
PARALLEL = 2

DECK = """Krill-Bias model fit: core current and client gm and UGF at {temp} C, {vdd} V, code {code}
.include {header}
.include {netlist}
.include {root}/spice/krill_bias.spice

* SUPPLY AND ENABLE
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ren vdd en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include {root}/bench/trim.inc
* ngspice keeps the last definition, so this one overrides the include's untrimmed code.
.param trim_code={code}

* NEXT STAGES
.include {root}/bench/loads.inc
xota vdd 0 inp inn out itail krill_ota
vcm cm 0 dc {vcm} pwl(0 0 1u {vcm})
rcm cm inp 1k

* CLIENT LOOP BREAK
* The follower is closed through lbreak and opened for AC by raising lbreak and cbreak after the
* operating point, as in the ota_ac bench.
lbreak out inn 1n
cbreak inn drive 1f
vdrive drive 0 dc 0 ac 1

* CLIENT PAIR
* Bench copies of M1 and M2 at the client's own terminal voltages give the pair's gm on an extracted
* client too, where the devices have no name. Their terminals are voltage copies, so the client
* carries none of their current or charge.
em1_drain m1_drain 0 xota.mirror 0 1
em1_gate m1_gate 0 inp 0 1
em2_drain m2_drain 0 out 0 1
em2_gate m2_gate 0 inn 0 1
epair_source pair_source 0 itail 0 1
xm1_copy m1_drain m1_gate pair_source 0 sg13_lv_nmos w=14.8u l=2.9u ng=2 m=1
xm2_copy m2_drain m2_gate pair_source 0 sg13_lv_nmos w=14.8u l=2.9u ng=2 m=1

* M2 BRANCH
* A bench copy of the mirror unit, its drain held at PBIAS, carries MP2's own current and leaves
* PBIAS unloaded. It reads the same on an extracted core, where MP2 has no name.
xpref dref pbias vdd vdd sg13_lv_pmos w=160u l=2u ng=16 m=1
vref dref dhold 0
ehold dhold 0 pbias 0 1

.control
set num_threads=1
option temp={temp}
save vref#branch v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* RAMP FROM REST
* 6 us is more than three times the slowest start-up from EN (1.67 us), and keeps the corner's
* 30-odd runs short.
tran 2n 6u 0 10n
let core_end = vref#branch[length(time) - 1]
set core_tran_s = "$&core_end"

* OPERATING POINT
op
let core_op_a = vref#branch
let gm_op_s = (@n.xm1_copy.nsg13_lv_nmos[gm] + @n.xm2_copy.nsg13_lv_nmos[gm]) / 2
let core_tran_a = $core_tran_s
let trim_pins = 0
let trim_weight = 1
foreach pin trim0 trim1 trim2 trim3 trim4 trim5
  let trim_pins = trim_pins + trim_weight * (v($pin) gt v(vdd) / 2)
  let trim_weight = 2 * trim_weight
end
print core_op_a core_tran_a gm_op_s trim_pins

* CLIENT UGF
alter lbreak = 1e3
alter cbreak = 1
save v(out) v(inn)
ac dec 50 100k 1g
let loop_gain = -v(out) / v(inn)
set loop_name = ugf
.include {root}/bench/loop.inc
.endc
.end
"""


def point_name(temp, vdd, code):
    return "t%+04.0f_v%.2f_c%02d" % (temp, vdd, code)


def simulate(work, environment, temp, vdd, code):
    name = point_name(temp, vdd, code)
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(temp=temp, vdd=vdd, code=code, vcm=VCM, root=os.getcwd(),
                                 header=environment["SIGNOFF_HEADER"],
                                 netlist=environment["SIGNOFF_NETLIST"]))
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(work, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise fit.FitError("%s: ngspice exited with %d" % (name, result.returncode))
    try:
        return fit.read_run(log, code)
    except fit.FitError as error:
        raise fit.FitError("%s: %s" % (name, error))


def run_model(work, corner, points):
    """Builds the Verilator bench and returns the shipped set and its (core current, client gm, UGF) at each
    (temp, vdd, code) of the corner."""
    model_dir = os.path.join(work, "model")
    build = subprocess.run(["make", "-s", "MODEL_DIR=" + model_dir, model_dir + "/krill_bias_tb"],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise fit.FitError("model build failed:\n" + build.stdout + build.stderr)
    bench = model_dir + "/krill_bias_tb"

    # A corner that is missing or has no set must stop the model, never fall back to typical.
    for arguments in ([], ["+krill_corner=" + corner + "_unknown"]):
        refused = subprocess.run([bench] + arguments, capture_output=True, text=True)
        if refused.returncode == 0 or "%Fatal" not in refused.stdout + refused.stderr:
            raise fit.FitError("model ran with %s" % (arguments or "no corner"))

    point_file = os.path.join(model_dir, "points.txt")
    with open(point_file, "w") as handle:
        for temp, vdd, code in points:
            handle.write("%g %g %d\n" % (temp, vdd, code))
    result = subprocess.run([bench, "+krill_corner=" + corner, "+points=" + point_file],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(model_dir, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise fit.FitError("model bench exited with %d" % result.returncode)
    shipped_corner, shipped = fit.read_model_set(log)
    if shipped_corner != corner:
        raise fit.FitError("model took the set of %s at %s" % (shipped_corner, corner))
    figures = fit.read_model_points(log)
    missing = [point for point in points if point not in figures]
    if missing:
        raise fit.FitError("model printed nothing at %s" % missing)
    return shipped, figures


def netlist_kind(netlist, cells):
    with open(netlist) as handle:
        text = handle.read()
    kinds = []
    for cell in cells:
        kinds.append("%s %s" % ("extracted" if "* %s, extracted" % cell in text else "schematic", cell))
    return ", ".join(kinds)


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join("%.6g" % value for value in row) + "\n")


def main():
    environment = os.environ
    work = environment["SIGNOFF_DIR"]
    corner = environment["SIGNOFF_CORNER"]
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    res = environment["SIGNOFF_RES"]
    cap = environment["SIGNOFF_CAP"]
    rsh = fit.RSH_CORNER[res]
    cap_scale = fit.CAP_CORNER[cap]
    untrimmed = fit.UNTRIMMED

    # POINTS
    temp_fit = [(t, vdd, code) for t in FIT_TEMPS for code in FIT_CODES]
    supply_fit = [(temp, v, untrimmed) for v in SUPPLY_POINTS]
    grid = [(t, vdd, untrimmed) for t in GRID_TEMPS]
    ends = [(t, v, code) for code in COMPARED_CODES for t in END_TEMPS for v in END_SUPPLIES]
    compared = list(dict.fromkeys(grid + ends))
    supply_compared = list(dict.fromkeys(supply_fit + [point for point in ends if point[2] == untrimmed]))

    # TRANSISTOR RUNS
    points = list(dict.fromkeys(temp_fit + supply_fit + compared))
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {point: pool.submit(simulate, work, environment, *point) for point in points}
    results = {point: future.result() for point, future in futures.items()}

    # FRESH FIT
    # Printed before the shipped model runs, so that the model's include can be written from any run.
    untrimmed_fit = [point for point in temp_fit if point[2] == untrimmed]
    fitted = {
        "supply_slope": fit.fit_supply([(point[1], results[point][0]) for point in supply_fit]),
        "k_supply": fit.fit_supply([(point[1], results[point][1]) for point in supply_fit]),
        "c_supply": fit.fit_capacitance_supply([(point[1],) + results[point][1:] for point in supply_fit]),
        "gm_exponent": fit.fit_mean_exponent([(t, code, results[(t, v, code)][1]) for t, v, code in temp_fit]),
    }
    fitted["r_exponent"], fitted["r_exponent_temp"] = fit.fit_exponent_temperature(
        [(t, code, results[(t, v, code)][0]) for t, v, code in temp_fit])
    fitted["i_ref"], fitted["n_temp"], fitted["n_curve"] = fit.fit_temperature(
        [(point[0], results[point][0]) for point in untrimmed_fit], vdd, fitted["supply_slope"],
        fitted["r_exponent"], fitted["r_exponent_temp"], rsh)
    fitted["k_gm"], fitted["k_temp"] = fit.fit_gm(
        [(point[0], results[point][1]) for point in untrimmed_fit], vdd, fitted["k_supply"], fitted["gm_exponent"],
        rsh)
    fitted["c_parasitic"], fitted["c_temp"] = fit.fit_capacitance(
        [(point[0],) + results[point][1:] for point in untrimmed_fit], vdd, fitted["c_supply"], cap_scale)
    for name, figure in fit.FIT_FIGURES.items():
        text = "%.7e" % fitted[name]
        fitted[name] = float(text)
        print("%s = %s" % (figure, text))
    fitted.update(rsh=rsh, cap_scale=cap_scale)
    print("%s = %g" % (fit.PASSIVE_FIGURES["rsh"], rsh))
    print("%s = %g" % (fit.PASSIVE_FIGURES["cap_scale"], cap_scale))
    print("fitted at %s: %s MOS, %s R, %s C, %g V, %g C" % (corner, environment["SIGNOFF_PROCESS"], res, cap,
                                                            vdd, temp))
    print("netlists: %s" % netlist_kind(environment["SIGNOFF_NETLIST"],
                                        ("krill_core", "krill_startup", "krill_bank", "krill_ota")))
    sys.stdout.flush()

    # SHIPPED MODEL AGAINST THE TRANSISTORS
    shipped, model = run_model(work, corner, list(dict.fromkeys(compared + supply_compared)))
    for name in fit.PASSIVE_FIGURES:
        if shipped[name] != fitted[name]:
            raise fit.FitError("shipped %s %g is not the corner's %g" % (name, shipped[name], fitted[name]))
    fit.check_laws(shipped, model)

    def worst(selection, index, figures):
        return fit.largest_error([(point, results[point][index], figures(point)[index]) for point in selection])

    def shipped_figures(point):
        return model[point]

    def fitted_figures(point):
        return fit.model_figures(fitted, point)

    error, error_at = worst(compared, 0, shipped_figures)
    gm_error, gm_error_at = worst(compared, 1, shipped_figures)
    ugf_error, ugf_error_at = worst(compared, 2, shipped_figures)
    supply_error, supply_error_at = worst(supply_compared, 0, shipped_figures)
    fit_error, _ = worst(compared, 0, fitted_figures)
    fit_ugf_error, _ = worst(compared, 2, fitted_figures)

    write_csv(os.path.join(work, "model_temp.csv"), "temp_c,transistor_a,model_a",
              [(t, results[(t, v, c)][0], model[(t, v, c)][0]) for t, v, c in grid])
    write_csv(os.path.join(work, "model_supply.csv"), "vdd,transistor_a,model_a",
              [(v, results[(t, v, c)][0], model[(t, v, c)][0]) for t, v, c in supply_fit])
    write_csv(os.path.join(work, "model_points.csv"),
              "temp_c,vdd,code,transistor_a,model_a,transistor_gm_s,model_gm_s,transistor_ugf_hz,model_ugf_hz",
              [point + tuple(value for pair in zip(results[point], model[point]) for value in pair)
               for point in compared])

    def where(point):
        return "%g C, %g V, code %d" % point

    for name in fit.FIT_FIGURES:
        print("%s_drift_pct = %.3f" % (name, fit.drift_pct(shipped[name], fitted[name])))
    print("fit_temp_error_pct = %.4f" % fit_error)
    print("fit_ugf_error_pct = %.4f" % fit_ugf_error)
    print("worst_temp_c = %g" % error_at[0])
    print("temp_error_at: %s" % where(error_at))
    print("gm_error_at: %s" % where(gm_error_at))
    print("ugf_error_at: %s" % where(ugf_error_at))
    print("supply_error_at: %s" % where(supply_error_at))
    print("gm_error_pct = %.4f" % gm_error)
    print("ugf_error_pct = %.4f" % ugf_error)
    print("supply_error_pct = %.4f" % supply_error)
    print("temp_error_pct = %.4f" % error)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.FitError, KeyError, OSError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
