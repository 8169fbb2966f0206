Krill-Bias macro start-up from a 1 us supply ramp

.param vdd=1.2 ramp_us=1
.csparam vdd_c = {vdd}
.csparam ramp_c = {ramp_us}
.csparam tstop_c = {ramp_us*1e-6 + 8e-6}

* SUPPLY AND ENABLE
vsup vdd 0 pwl(0 0 {ramp_us*1e-6} {vdd})
ren vdd en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include trim.inc

* NEXT STAGES
.include loads.inc
xlt itail itail vdd vdd sg13_lv_pmos w=60u l=2u ng=1 m=1

.control
set num_threads=1
* The core current is read as V(SRC) over R at tt (8.81 kOhm). SRC is the core's net, which the flat
* extraction of the macro keeps as xcore_src.
save v(xdut.xcore.src)

* OPERATING POINT
dc vsup $&vdd_c $&vdd_c 1
let iop_dc = abs(v(xdut.xcore.src)) / 8.81e3
set iop_s = "$&iop_dc"

* RAMP
tran 1n $&tstop_c 0 2n
let icore = abs(v(xdut.xcore.src)) / 8.81e3
let iop = $iop_s
let tcross = ramp_c * 1e-6 * 1.08 / vdd_c
.include settle.inc
.endc
.end
