* Whole circuit with EN held high: common-mode window, operating point, the follower's step and the
* client's open-loop gain. Included by bench/top.sh after the run's header, cells and krill_bias.

.param t_step=200n
.csparam vdd_c = {vdd}

* SUPPLY AND ENABLE
* The window sweeps move ven with the supply.
vsup vdd 0 dc {vdd}
ven en_drive 0 dc {vdd}
ren en_drive en 1k

xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include trim.inc

* NEXT STAGES
.include loads.inc
.include alive_load.inc

* CLIENT FOLLOWER
* A 10 mV step through 1 kOhm with a 100 ps edge, on top of the held common mode. The loop is closed
* through lbreak for the operating point and the step, and opened for AC by raising lbreak and
* cbreak.
vtail itail tail 0
xota vdd 0 inp inn out tail krill_ota
vcm cm 0 dc 0.6
vstep step cm dc 0 pwl(0 0 {t_step} 0 {t_step + 100p} 10m)
rin step inp 1k
lbreak out inn 1n
cbreak inn drive 1f
vdrive drive 0 dc 0 ac 1
.include client_probe.inc

.control
set num_threads=1

* COMMON-MODE WINDOW
.include window_hold.inc
if $window_s = 0
  echo top: no common mode held, no figure
else
  * The step starts from the operating point, so the held common mode stands from time zero.
  alter @vcm[pwl] = [ 0 $vcm_s 1 $vcm_s ]
end

* OPERATING POINT
save vsup#branch
dc vsup $&vdd_c $&vdd_c 1
let idd_op_ua = -1e6 * mean(i(vsup))
set idd_op_s = "$&idd_op_ua"

* STEP FROM THE OPERATING POINT
* The largest step is 0.5 ns because the 10-90% rise is near 8 ns; 2 ns read the bandwidth 7% high.
save v(out)
tran 0.5n 1.2u 0 0.5n
meas tran out_base avg v(out) from=100n to=190n
meas tran out_final avg v(out) from=1u to=1.2u
let rise = out_final - out_base
let out_low = out_base + 0.1 * rise
let out_high = out_base + 0.9 * rise
meas tran t_low when v(out)=$&out_low rise=1 from=190n
meas tran t_high when v(out)=$&out_high rise=1 from=190n
set step_s = 0
if (rise < 5m) | (rise > 15m)
  echo top: the follower did not follow the step, no figure
else
  let client_bw_mhz = 0.35 / (t_high - t_low) / 1e6
  set client_bw_s = "$&client_bw_mhz"
  set step_s = 1
end

* OPEN-LOOP GAIN
alter lbreak = 1e3
alter cbreak = 1
save v(out) v(inn)
ac dec 50 100k 1g
let loop_gain = -v(out) / v(inn)

* FIGURES
if $window_s & $step_s
  echo held_vcm = $vcm_s
  echo client_bw_mhz = $client_bw_s
  echo idd_op_ua = $idd_op_s
  echo cm_margin_mv = $cm_margin_s
  set loop_name = client_ugf
  .include loop.inc
end
.endc
