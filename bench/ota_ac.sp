Krill-Bias client OTA window and loop gain
.include ../spice/krill_bias.spice

.param vdd=1.2
.csparam vdd_c = {vdd}

* SUPPLY AND ENABLE
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven en_drive 0 dc {vdd} pwl(0 0 1u {vdd})
ren en_drive en 1k

xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include trim.inc

* OUTPUT LOADS
.include loads.inc

* CLIENT FOLLOWER
* The loop is closed through lbreak and opened for AC by raising lbreak and cbreak after the
* transient, because a large L and C would hold INN near zero for seconds during the ramp.
* vinj and iinj inject voltage and current at INN for the loaded loop gain, and are shorts and
* opens otherwise.
vtail itail tail 0
xota vdd 0 inp inn out tail krill_ota
vcm cm 0 dc 0.6 pwl(0 0 1u 0.6)
rcm cm inp 1k
lbreak out mid 1n
vinj inn mid dc 0 ac 0
iinj 0 inn dc 0 ac 0
cbreak inn drive 1f
vdrive drive 0 dc 0 ac 1
.include client_probe.inc

.control
set num_threads=1

* COMMON-MODE WINDOW
.include window_hold.inc

* OPERATING POINT
save vtail#branch
dc vsup $&vdd_c $&vdd_c 1
let iop = mean(i(vtail))
set iop_s = "$&iop"

* RAMP FROM REST
tran 2n 10u 0 20n
let tail_ramp = i(vtail)
let iramp = tail_ramp[length(tail_ramp) - 1]
let iop = $iop_s
set agree_s = 0
if (abs(iramp - iop) le 0.01 * abs(iop)) & (abs(iop) gt 1e-6)
  set agree_s = 1
end
echo tail current: operating point $&iop A, end of ramp $&iramp A

* OPEN-LOOP GAIN
alter lbreak = 1e3
alter cbreak = 1
save v(out) v(inn) v(mid) vinj#branch
ac dec 50 100k 1g
let loop_gain = -v(out) / v(inn)
if $agree_s & $window_s
  echo cm_margin_mv = $cm_margin_s
  set loop_name = ugf
  .include loop.inc
  if $loop_found_s
    let pm_deg = ugf_pm_deg
    print pm_deg
  end
end

* LOADED LOOP GAIN
* Voltage and current injection at INN, combined as return ratios (Tv Ti - 1) / (Tv + Ti + 2),
* so that INN's gate load stays on OUT.
alter lbreak = 1n
alter cbreak = 1e-18
alter @vdrive[acmag] = 0
alter @vinj[acmag] = 1
ac dec 50 100k 1g
set voltage_plot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 100k 1g
let voltage_ratio = -{$voltage_plot}.v(mid) / {$voltage_plot}.v(inn)
let current_returned = -i(vinj)
let current_ratio = -current_returned / (current_returned + 1)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
if $agree_s & $window_s
  set loop_name = loop_ugf
  .include loop.inc
end
.endc
.end
