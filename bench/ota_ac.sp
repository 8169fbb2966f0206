Krill-Bias client OTA window and loop gain
.include ../spice/krill_bias.spice

.param vdd=1.2
.csparam vdd_c = {vdd}

* SUPPLY AND ENABLE
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ren vdd en 1k

xbias vdd 0 en alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias

* OUTPUT LOADS
xls0 isrc0 isrc0 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xls1 isrc1 isrc1 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xls2 isrc2 isrc2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xls3 isrc3 isrc3 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xlk0 isnk0 isnk0 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xlk1 isnk1 isnk1 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xlk2 isnk2 isnk2 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1

* CLIENT FOLLOWER
* The loop is closed through lbreak and opened for AC by raising lbreak and cbreak after the
* transient, because a large L and C would hold INN near zero for seconds during the ramp.
vtail itail tail 0
xota vdd 0 inp inn out tail krill_ota
vcm cm 0 dc 0.6 pwl(0 0 1u 0.6)
rcm cm inp 1k
lbreak out inn 1n
cbreak inn drive 1f
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1

* COMMON-MODE WINDOW
.include window.inc

* OPERATING POINT
save vtail#branch
dc vsup $&vdd_c $&vdd_c 1
let iop = mean(i(vtail))
set iop_s = "$&iop"

* RAMP FROM REST
tran 2n 10u 0 5n
let tail_ramp = i(vtail)
let iramp = tail_ramp[length(tail_ramp) - 1]
let iop = $iop_s
set agree_s = 0
if (abs(iramp - iop) le 0.01 * abs(iop)) & (abs(iop) gt 1e-6)
  set agree_s = 1
end
echo tail current: operating point $&iop A, end of ramp $&iramp A

* LOOP GAIN
alter lbreak = 1e3
alter cbreak = 1
save v(out) v(inn)
ac dec 50 100k 1g
let loop = -v(out) / v(inn)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
let ugf = 0
meas ac ugf when loop_mag=1 fall=1
meas ac ugf_phase find loop_phase at=ugf

* FIGURES
if $agree_s & $window_s
  echo cm_margin_mv = $cm_margin_s
  if ugf gt 0
    let ugf_mhz = ugf / 1e6
    let pm_deg = 180 + ugf_phase
    print ugf_mhz
    print pm_deg
  end
end
.endc
.end
