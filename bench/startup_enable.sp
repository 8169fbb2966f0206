Krill-Bias start-up from the enable edge
.include ../spice/krill_bias.spice

.param vdd=1.2 ten_us=5
.csparam vdd_c = {vdd}
.csparam ten_c = {ten_us}
.csparam tstop_c = {ten_us*1e-6 + 6e-6}

* SUPPLY AND ENABLE
vsup vdd 0 pwl(0 0 1u {vdd})
* EN sits at the supply in the operating point and starts low in the transient.
ven enin 0 dc {vdd} pwl(0 0 {ten_us*1e-6} 0 {ten_us*1e-6 + 100e-12} {vdd})
ren enin en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include trim.inc

* NEXT STAGES
.include loads.inc
xlt itail itail vdd vdd sg13_lv_pmos w=60u l=2u ng=1 m=1

.control
set num_threads=1
* The core current is read as V(SRC) over R at tt (8.81 kOhm), which extraction keeps. It holds the
* M2 branch and the VCN bias branch (I/8), and R's corner spread is far inside the 1 uA floor.
save v(xdut.xcore.src) v(en)

* OPERATING POINT
dc vsup $&vdd_c $&vdd_c 1
let iop_dc = abs(v(xdut.xcore.src)) / 8.81e3
set iop_s = "$&iop_dc"

* EDGE
tran 1n $&tstop_c 0 5n
let icore = abs(v(xdut.xcore.src)) / 8.81e3
let iop = $iop_s
let tcross = ten_c * 1e-6
.include settle.inc

* DATASHEET WAVEFORM
let wave_first = v(en)
let wave_second = icore
set wave_file = startup_wave.txt
.include waveform.inc
.endc
.end
