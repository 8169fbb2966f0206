* Whole circuit with EN held high: common-mode window, operating point and the client's open-loop
* gain. Included by bench/top.sh after the run's header, cells and krill_bias.

.csparam vdd_c = {vdd}

* SUPPLY AND ENABLE
* The window sweeps move ven with the supply.
vsup vdd 0 dc {vdd}
ven en_drive 0 dc {vdd}
ren en_drive en 1k

xbias vdd 0 en alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias

* NEXT STAGES
.include loads.inc
.include alive_load.inc

* CLIENT FOLLOWER
* The loop is closed through lbreak for the operating point and opened for AC by raising lbreak
* and cbreak.
vtail itail tail 0
xota vdd 0 inp inn out tail krill_ota
vcm cm 0 dc 0.6
rin cm inp 1k
lbreak out inn 1n
cbreak inn drive 1f
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1

* COMMON-MODE WINDOW
.include window_hold.inc
if $window_s = 0
  echo top: no common mode held, no figure
end

* OPERATING POINT
save vsup#branch
dc vsup $&vdd_c $&vdd_c 1
let idd_op_ua = -1e6 * mean(i(vsup))
set idd_op_s = "$&idd_op_ua"

* OPEN-LOOP GAIN
alter lbreak = 1e3
alter cbreak = 1
save v(out) v(inn)
ac dec 50 100k 1g
let loop_gain = -v(out) / v(inn)

* FIGURES
if $window_s
  echo held_vcm = $vcm_s
  echo idd_op_ua = $idd_op_s
  echo cm_margin_mv = $cm_margin_s
  set loop_name = client_ugf
  .include loop.inc
end
.endc
