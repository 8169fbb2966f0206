Krill-Bias start-up from a supply ramp
.include ../spice/krill_bias.spice

.param vdd=1.2 ramp_us=1
.csparam vdd_c = {vdd}
.csparam ramp_c = {ramp_us}
.csparam tstop_c = {ramp_us*1e-6 + 8e-6}
.csparam tmax_c = {max(2e-9, ramp_us*2e-10)}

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
* The core current is read as V(SRC) over R at tt (8.81 kOhm), which extraction keeps. It holds the
* M2 branch and the VCN bias branch (I/8), and R's corner spread is far inside the 1 uA floor.
save v(xdut.xcore.src) v(vdd)

* OPERATING POINT
dc vsup $&vdd_c $&vdd_c 1
let iop_dc = abs(v(xdut.xcore.src)) / 8.81e3
set iop_s = "$&iop_dc"

* RAMP
tran 1n $&tstop_c 0 $&tmax_c
let icore = abs(v(xdut.xcore.src)) / 8.81e3
let iop = $iop_s
let tcross = ramp_c * 1e-6 * 1.08 / vdd_c
.include settle.inc

* DATASHEET WAVEFORM
let wave_first = v(vdd)
let wave_second = icore
set wave_file = startup_wave.txt
.include waveform.inc
.endc
.end
