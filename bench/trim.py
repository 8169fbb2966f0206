import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_search as trim  # noqa: E402

# The die is trimmed at test, at 27 C and 1.2 V, and the chosen code is held over supply and temperature.
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
HELD_POINTS = ((1.08, -40.0), (1.08, 105.0), (1.32, -40.0), (1.32, 105.0))
PARALLEL = 2
DECK = "bench/ota_ac.sp"
TRIM_INCLUDE = "trim.inc"


class RunError(Exception):
    pass


def deck_text(root, header, netlist, code, vdd, temp, control=None):
    """ota_ac's deck at one code, supply and temperature, after the run's header and netlist. Its includes
    are made absolute, and trim.inc is written in with the code. control, if given, replaces the deck's
    own .control block."""
    bench = os.path.join(root, os.path.dirname(DECK))
    with open(os.path.join(root, DECK)) as handle:
        lines = handle.read().split("\n")
    with open(os.path.join(bench, TRIM_INCLUDE)) as handle:
        trim_lines = handle.read().rstrip("\n").split("\n")

    codes = [index for index, line in enumerate(trim_lines) if re.match(r"(?i)\.param trim_code\s*=", line)]
    if len(codes) != 1:
        raise RunError("%s sets trim_code %d times" % (TRIM_INCLUDE, len(codes)))
    trim.resistance(code)
    trim_lines[codes[0]] = ".param trim_code=%d" % code

    out = ["Krill-Bias trim: client UGF at code %d, %g V, %g C" % (code, vdd, temp),
           ".include %s" % header, ".include %s" % netlist, ".temp %g" % temp]
    supplies = trims = controls = 0
    skip = False
    for line in lines[1:]:
        if control is not None and re.match(r"(?i)^\.control\b", line):
            out += control.rstrip("\n").split("\n")
            controls += 1
            skip = True
        if skip:
            skip = not re.match(r"(?i)^\.endc\b", line)
            continue
        include = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if include and include[1] == TRIM_INCLUDE:
            out += trim_lines
            trims += 1
        elif include:
            out.append(".include %s" % os.path.normpath(os.path.join(bench, include[1])))
        elif re.match(r"(?i)^\.param vdd\s*=", line):
            out.append(".param vdd=%g" % vdd)
            supplies += 1
        else:
            out.append(line)
    if supplies != 1 or trims != 1 or controls != (control is not None):
        raise RunError("%s sets vdd %d times, includes %s %d times and has %d .control blocks"
                       % (DECK, supplies, TRIM_INCLUDE, trims, controls))
    return "\n".join(out) + "\n"


def check_log(name, log, returncode, temp):
    """Fails a run that exited badly, printed an error, or ended its analyses away from temp."""
    if returncode != 0:
        raise RunError("%s: ngspice exited with %d" % (name, returncode))
    errors = [line for line in log.split("\n") if re.match(r"(?i)\s*(error|fatal)\b", line)]
    if errors:
        raise RunError("%s: %s" % (name, errors[0].strip()))
    # The window sweeps run at -40 and 105 C whatever the run's temperature, so the last analysis is read.
    analyses = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if not analyses or abs(float(analyses[-1]) - temp) > 1e-6:
        raise RunError("%s: the last analysis was not at %g C" % (name, temp))


def simulate(environment, code, vdd, temp):
    """The figures of one run, or {} where the deck withheld them. A run that fails raises RunError."""
    work = environment["SIGNOFF_DIR"]
    name = "code%02d_v%.2f_t%+04.0f" % (code, vdd, temp)
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(os.getcwd(), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                               code, vdd, temp))
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    with open(os.path.join(work, name + ".log"), "w") as handle:
        handle.write(log)
    check_log(name, log, result.returncode, temp)
    try:
        return trim.read_run(log)
    except trim.TrimError as error:
        raise RunError("%s: %s" % (name, error))


def describe(code, vdd, temp, figures):
    where = "code %d at %g V, %g C" % (code, vdd, temp)
    if not figures:
        return "trim: %s printed no figures" % where
    return "trim: %s: ugf %.4f MHz, cm margin %.2f mV, tail %.3f uA" % (
        where, figures["ugf_mhz"], figures["cm_margin_mv"], figures["tail_ua"])


def main():
    environment = os.environ

    # SEARCH AT 27 C AND 1.2 V
    runs = {}

    def run(code):
        runs[code] = simulate(environment, code, TRIM_VDD, TRIM_TEMP)
        print(describe(code, TRIM_VDD, TRIM_TEMP, runs[code]))
        sys.stdout.flush()
        return runs[code].get("ugf_mhz")

    found = trim.search(run)
    if trim.UNTRIMMED_CODE in found.points:
        print("ugf_untrimmed_mhz = %.5f" % found.points[trim.UNTRIMMED_CODE])
    print("trim_search_runs = %d" % len(runs))
    print("trim_bracketed = %d" % (found.code is not None))
    if found.code is None:
        print("trim: no code fits: %s" % found.reason)
    else:
        low, high = found.pair
        print("trim_code = %d" % found.code)
        print("trim_ugf_mhz = %.5f" % found.points[found.code])
        print("trim_step_pct = %.4f" % trim.step_pct((low, found.points[low]), (high, found.points[high])))

    # CHOSEN CODE OVER SUPPLY AND TEMPERATURE
    # A search without a code still runs the measured code nearest the target, so that the log shows how
    # far off the die is, but prints no trimmed figures for it.
    code = found.held_code()
    if code is None:
        return 0
    if found.code is None:
        print("trim: held points at code %d, which does not fit" % code)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = [pool.submit(simulate, environment, code, vdd, temp) for vdd, temp in HELD_POINTS]
    held = [future.result() for future in futures]
    for (vdd, temp), figures in zip(HELD_POINTS, held):
        print(describe(code, vdd, temp, figures))
    if not all(held):
        print("trim: a held point printed no figures, so the trimmed range is not printed")
        return 0
    if found.code is None:
        return 0
    ugfs = [figures["ugf_mhz"] for figures in held]
    tails = [figures["tail_ua"] for figures in held]
    print("trimmed_ugf_min_mhz = %.5f" % min(ugfs))
    print("trimmed_ugf_max_mhz = %.5f" % max(ugfs))
    print("trimmed_cm_margin_mv = %.3f" % min(figures["cm_margin_mv"] for figures in held))
    print("trimmed_tail_min_ua = %.4f" % min(tails))
    print("trimmed_tail_max_ua = %.4f" % max(tails))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, trim.TrimError, KeyError, OSError) as error:
        print("trim: %s" % error, file=sys.stderr)
        sys.exit(1)
