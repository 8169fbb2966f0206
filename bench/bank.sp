Krill-Bias output bank: spread of the eight outputs from rest
.include dut.inc

.param vdd=1.2

* SUPPLY AND ENABLE
vsup vdd 0 pwl(0 0 1u {vdd})
ren vdd en 1k

xdut vdd 0 en alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias_probed

* SOURCES INTO NMOS DIODES
vsrc0 isrc0 nsrc0 0
vsrc1 isrc1 nsrc1 0
vsrc2 isrc2 nsrc2 0
vsrc3 isrc3 nsrc3 0
xlsrc0 nsrc0 nsrc0 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlsrc1 nsrc1 nsrc1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlsrc2 nsrc2 nsrc2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xlsrc3 nsrc3 nsrc3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* SINKS AND TAIL FROM PMOS DIODES
vsnk0 psnk0 isnk0 0
vsnk1 psnk1 isnk1 0
vsnk2 psnk2 isnk2 0
vtail ptail itail 0
xlsnk0 psnk0 psnk0 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xlsnk1 psnk1 psnk1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xlsnk2 psnk2 psnk2 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xltail ptail ptail vdd vdd sg13_lv_pmos w=48u l=1u ng=6 m=1

.csparam vdd_c = {vdd}

.control
set num_threads=1
save v.xdut.vcore#branch vsrc0#branch vsrc1#branch vsrc2#branch vsrc3#branch vsnk0#branch vsnk1#branch vsnk2#branch vtail#branch

* FROM REST
tran 2n 20u 0 10n
let last = length(time) - 1
let icore_end = v.xdut.vcore#branch[last] / 2
let itail_end = vtail#branch[last]
set icore_tran = $&icore_end
set itail_tran = $&itail_end

* OPERATING POINT AT THE FINAL SUPPLY
dc vsup $&vdd_c $&vdd_c 1
let icore_op = v.xdut.vcore#branch / 2
let itail_op = vtail#branch

* SPREAD ABOUT THE GROUP MEANS
let src = vector(4)
let src[0] = vsrc0#branch
let src[1] = vsrc1#branch
let src[2] = vsrc2#branch
let src[3] = vsrc3#branch
let snk = vector(4)
let snk[0] = vsnk0#branch
let snk[1] = vsnk1#branch
let snk[2] = vsnk2#branch
let snk[3] = vtail#branch / 6
let src_mean = mean(src)
let snk_mean = mean(snk)
let squares = 4 * mean((src / src_mean - 1)^2) + 4 * mean((snk / snk_mean - 1)^2)
let sigma_pct = 100 * sqrt(squares / 6)
let isrc_ua = 1e6 * src_mean
let isnk_ua = 1e6 * snk_mean
let icore_ua = 1e6 * icore_op

if icore_op < 1e-6
  echo bank: core current below 1 uA, no figure
else
  if abs(($icore_tran) - icore_op) > 0.01 * icore_op
    echo bank: transient and operating point disagree on the core, no figure
  else
    if abs(($itail_tran) - itail_op) > 0.01 * abs(itail_op)
      echo bank: transient and operating point disagree on ITAIL, no figure
    else
      print sigma_pct isrc_ua isnk_ua icore_ua
    end
  end
end
.endc

.end
