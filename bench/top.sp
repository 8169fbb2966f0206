Krill-Bias whole circuit from rest: client follower biased only by the bank
.include ../spice/krill_bias.spice

.param vdd=1.2
.param t_enable=5u
.param t_step=15u
.csparam vdd_c = {vdd}

* SUPPLY AND ENABLE
* EN holds the supply's level at the operating point, and rises at t_enable in the transient.
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven en_drive 0 dc {vdd} pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
ren en_drive en 1k

xbias vdd 0 en alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias

* NEXT STAGES
xls0 isrc0 isrc0 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xls1 isrc1 isrc1 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xls2 isrc2 isrc2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xls3 isrc3 isrc3 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xlk0 isnk0 isnk0 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xlk1 isnk1 isnk1 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xlk2 isnk2 isnk2 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1

* CLIENT FOLLOWER
* A 10 mV step through 1 kOhm with a 100 ps edge, on top of the window's centre.
vtail itail tail 0
xota vdd 0 inp out out tail krill_ota
vcm cm 0 dc 0.6 pwl(0 0 1u 0.6)
vstep step cm dc 0 pwl(0 0 {t_step} 0 {t_step + 100p} 10m)
rin step inp 1k

.control
set num_threads=1

* COMMON-MODE WINDOW
.include window.inc
if $window_s = 0
  echo top: no common-mode window found, no figure
end

* OPERATING POINT WITH EN HIGH
save vsup#branch vtail#branch
dc vsup $&vdd_c $&vdd_c 1
let idd_op = -mean(i(vsup))
set idd_op_s = "$&idd_op"

* FROM REST: EN LOW, THEN HIGH, THEN THE STEP
* The largest step is 0.5 ns because the 10-90% rise is near 8 ns; 2 ns read the bandwidth 7% high.
save vsup#branch v(out)
tran 1n 20u 0 0.5n
let isup = -i(vsup)
meas tran idd_off avg isup from=3u to=4.5u
meas tran idd_on avg isup from=13u to=14.5u
meas tran out_base avg v(out) from=14u to=14.9u
meas tran out_final avg v(out) from=19u to=20u
let rise = out_final - out_base
let out_low = out_base + 0.1 * rise
let out_high = out_base + 0.9 * rise
meas tran t_low when v(out)=$&out_low rise=1 from=14.9u
meas tran t_high when v(out)=$&out_high rise=1 from=14.9u

* FIGURES
let idd_op = $idd_op_s
if $window_s = 1
  if abs(idd_on - idd_op) > 0.01 * idd_op
    echo top: transient and operating point disagree on the supply current, no figure
  else
    if (rise < 5m) | (rise > 15m)
      echo top: the follower did not follow the step, no figure
    else
      let idd_ua = 1e6 * idd_on
      let idd_off_ua = 1e6 * idd_off
      let client_ugf_mhz = 0.35 / (t_high - t_low) / 1e6
      print idd_ua idd_off_ua client_ugf_mhz
    end
  end
end
.endc
.end
