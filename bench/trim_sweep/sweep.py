import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import trim  # noqa: E402
import trim_search  # noqa: E402

# Every code in one ngspice session: alterparam and reset step the code, and the VCM found at the untrimmed
# code is held at every code, so that the steps are R's alone. Each code's operating point is confirmed by a
# ramp from rest as in ota_ac, over 6 us with a coarser step, since the core settles within 2 us.
CONTROL = """.control
set num_threads=1

* COMMON-MODE WINDOW AT THE UNTRIMMED CODE
.include {bench}/window_hold.inc
if $window_s
  echo sweep: common mode $vcm_s V at every code, cm margin $cm_margin_s mV at code {untrimmed}
else
  echo sweep: no common mode at code {untrimmed}
end

foreach code {codes}
  if $window_s
    alterparam trim_code = $code
    reset
    alter @vcm[dc] = $vcm_s
    alter @vcm[pwl] = [ 0 0 1e-6 $vcm_s ]

    * OPERATING POINT
    save vtail#branch v(xbias.xcore.src)
    dc vsup $&vdd_c $&vdd_c 1
    let tail_op = abs(mean(i(vtail)))
    let src_op = mean(v(xbias.xcore.src))
    set tail_op_s = "$&tail_op"
    set src_op_s = "$&src_op"

    * RAMP FROM REST
    tran 4n 6u 0 20n
    let tail_ramp = abs(i(vtail))
    let tail_end = tail_ramp[length(tail_ramp) - 1]
    set tail_end_s = "$&tail_end"

    * OPEN-LOOP GAIN
    alter lbreak = 1e3
    alter cbreak = 1
    save v(out) v(inn)
    ac dec 50 100k 1g
    let loop_gain = -v(out) / v(inn)
    set loop_name = ugf
    .include {bench}/loop.inc
    if $loop_found_s
      echo sweep_point $code $&ugf_mhz $tail_op_s $tail_end_s $src_op_s
    else
      echo sweep_point $code none $tail_op_s $tail_end_s $src_op_s
    end
  end
end
.endc
"""


def main():
    environment = os.environ
    work = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    root = os.getcwd()
    control = CONTROL.format(bench=os.path.join(root, "bench"), untrimmed=trim_search.UNTRIMMED_CODE,
                             codes=" ".join(str(code) for code in trim_search.CODES))
    deck = os.path.join(work, "sweep.sp")
    with open(deck, "w") as handle:
        handle.write(trim.deck_text(root, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                    trim_search.UNTRIMMED_CODE, vdd, temp, control))
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    with open(os.path.join(work, "sweep.log"), "w") as handle:
        handle.write(log)
    trim.check_log("sweep", log, result.returncode, temp)
    for line in log.split("\n"):
        if line.startswith("sweep: "):
            print(line)

    points = trim_search.read_sweep(log)
    with open(os.path.join(work, "sweep.csv"), "w") as handle:
        handle.write("code,ugf_mhz,tail_op_a,tail_ramp_a,src_v\n")
        for code, point in sorted(points.items()):
            handle.write("%d,%s\n" % (code, ",".join("%.7g" % value for value in point)))
    figures = trim_search.sweep_figures(points)
    for name, value in figures.items():
        print("%s = %.5g" % (name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.RunError, trim_search.TrimError, KeyError, OSError) as error:
        print("trim_sweep: %s" % error, file=sys.stderr)
        sys.exit(1)
