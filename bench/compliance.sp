Krill-Bias output bank: output current against output voltage
.include dut.inc
.include ../spice/krill_bias.spice

.param vdd=1.2

* SUPPLY AND ENABLE
vsup vdd 0 pwl(0 0 1u {vdd})
ren vdd en 1k

* SWEPT OUTPUT VOLTAGE
* The swept node follows half the supply, so the transient and the operating point meet at mid-supply.
emid mid 0 vdd 0 0.5
voff sweep mid 0

* COPY 0, ISRC0 SWEPT
xdut0 vdd 0 en alive0 isrc0_0 isrc1_0 isrc2_0 isrc3_0 isnk0_0 isnk1_0 isnk2_0 itail_0 pbias0 nbias0 krill_bias_probed
vout0 isrc0_0 sweep 0
xload0_1 isrc1_0 isrc1_0 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload0_2 isrc2_0 isrc2_0 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload0_3 isrc3_0 isrc3_0 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload0_4 isnk0_0 isnk0_0 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload0_5 isnk1_0 isnk1_0 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload0_6 isnk2_0 isnk2_0 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload0_7 itail_0 itail_0 vdd vdd sg13_lv_pmos w=48u l=1u ng=6 m=1

* COPY 1, ISRC1 SWEPT
xdut1 vdd 0 en alive1 isrc0_1 isrc1_1 isrc2_1 isrc3_1 isnk0_1 isnk1_1 isnk2_1 itail_1 pbias1 nbias1 krill_bias_probed
xload1_0 isrc0_1 isrc0_1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vout1 isrc1_1 sweep 0
xload1_2 isrc2_1 isrc2_1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload1_3 isrc3_1 isrc3_1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload1_4 isnk0_1 isnk0_1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload1_5 isnk1_1 isnk1_1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload1_6 isnk2_1 isnk2_1 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload1_7 itail_1 itail_1 vdd vdd sg13_lv_pmos w=48u l=1u ng=6 m=1

* COPY 2, ISRC2 SWEPT
xdut2 vdd 0 en alive2 isrc0_2 isrc1_2 isrc2_2 isrc3_2 isnk0_2 isnk1_2 isnk2_2 itail_2 pbias2 nbias2 krill_bias_probed
xload2_0 isrc0_2 isrc0_2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload2_1 isrc1_2 isrc1_2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vout2 isrc2_2 sweep 0
xload2_3 isrc3_2 isrc3_2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload2_4 isnk0_2 isnk0_2 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload2_5 isnk1_2 isnk1_2 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload2_6 isnk2_2 isnk2_2 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload2_7 itail_2 itail_2 vdd vdd sg13_lv_pmos w=48u l=1u ng=6 m=1

* COPY 3, ISRC3 SWEPT
xdut3 vdd 0 en alive3 isrc0_3 isrc1_3 isrc2_3 isrc3_3 isnk0_3 isnk1_3 isnk2_3 itail_3 pbias3 nbias3 krill_bias_probed
xload3_0 isrc0_3 isrc0_3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload3_1 isrc1_3 isrc1_3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload3_2 isrc2_3 isrc2_3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vout3 isrc3_3 sweep 0
xload3_4 isnk0_3 isnk0_3 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload3_5 isnk1_3 isnk1_3 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload3_6 isnk2_3 isnk2_3 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload3_7 itail_3 itail_3 vdd vdd sg13_lv_pmos w=48u l=1u ng=6 m=1

* COPY 4, ISNK0 SWEPT
xdut4 vdd 0 en alive4 isrc0_4 isrc1_4 isrc2_4 isrc3_4 isnk0_4 isnk1_4 isnk2_4 itail_4 pbias4 nbias4 krill_bias_probed
xload4_0 isrc0_4 isrc0_4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload4_1 isrc1_4 isrc1_4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload4_2 isrc2_4 isrc2_4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload4_3 isrc3_4 isrc3_4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vout4 sweep isnk0_4 0
xload4_5 isnk1_4 isnk1_4 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload4_6 isnk2_4 isnk2_4 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload4_7 itail_4 itail_4 vdd vdd sg13_lv_pmos w=48u l=1u ng=6 m=1

* COPY 5, ISNK1 SWEPT
xdut5 vdd 0 en alive5 isrc0_5 isrc1_5 isrc2_5 isrc3_5 isnk0_5 isnk1_5 isnk2_5 itail_5 pbias5 nbias5 krill_bias_probed
xload5_0 isrc0_5 isrc0_5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload5_1 isrc1_5 isrc1_5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload5_2 isrc2_5 isrc2_5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload5_3 isrc3_5 isrc3_5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload5_4 isnk0_5 isnk0_5 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
vout5 sweep isnk1_5 0
xload5_6 isnk2_5 isnk2_5 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload5_7 itail_5 itail_5 vdd vdd sg13_lv_pmos w=48u l=1u ng=6 m=1

* COPY 6, ISNK2 SWEPT
xdut6 vdd 0 en alive6 isrc0_6 isrc1_6 isrc2_6 isrc3_6 isnk0_6 isnk1_6 isnk2_6 itail_6 pbias6 nbias6 krill_bias_probed
xload6_0 isrc0_6 isrc0_6 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload6_1 isrc1_6 isrc1_6 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload6_2 isrc2_6 isrc2_6 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload6_3 isrc3_6 isrc3_6 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload6_4 isnk0_6 isnk0_6 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload6_5 isnk1_6 isnk1_6 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
vout6 sweep isnk2_6 0
xload6_7 itail_6 itail_6 vdd vdd sg13_lv_pmos w=48u l=1u ng=6 m=1

* COPY 7, ITAIL SWEPT
xdut7 vdd 0 en alive7 isrc0_7 isrc1_7 isrc2_7 isrc3_7 isnk0_7 isnk1_7 isnk2_7 itail_7 pbias7 nbias7 krill_bias_probed
xload7_0 isrc0_7 isrc0_7 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload7_1 isrc1_7 isrc1_7 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload7_2 isrc2_7 isrc2_7 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload7_3 isrc3_7 isrc3_7 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xload7_4 isnk0_7 isnk0_7 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload7_5 isnk1_7 isnk1_7 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
xload7_6 isnk2_7 isnk2_7 vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
vout7 sweep itail_7 0

.csparam vdd_c = {vdd}

.control
set num_threads=1
save v.xdut0.vcore#branch vout0#branch vout1#branch vout2#branch vout3#branch vout4#branch vout5#branch vout6#branch vout7#branch

* FROM REST, AT MID-SUPPLY
tran 2n 20u 0 10n
let last = length(time) - 1
let icore_end = v.xdut0.vcore#branch[last] / 2
set icore_tran = $&icore_end
let iout_end = vout0#branch[last]
set iout_tran0 = $&iout_end
let iout_end = vout1#branch[last]
set iout_tran1 = $&iout_end
let iout_end = vout2#branch[last]
set iout_tran2 = $&iout_end
let iout_end = vout3#branch[last]
set iout_tran3 = $&iout_end
let iout_end = vout4#branch[last]
set iout_tran4 = $&iout_end
let iout_end = vout5#branch[last]
set iout_tran5 = $&iout_end
let iout_end = vout6#branch[last]
set iout_tran6 = $&iout_end
let iout_end = vout7#branch[last]
set iout_tran7 = $&iout_end

* SWEEP FROM 0.25 V TO 0.25 V BELOW THE SUPPLY
let low = 0.25 - vdd_c / 2
let high = vdd_c / 2 - 0.25
let step = (high - low) / 64
dc voff $&low $&high $&step vsup $&vdd_c $&vdd_c 1
let centre = 32
let icore_op = v.xdut0.vcore#branch[centre] / 2
let agree = 1
let change_pct = 0
let iout = vout0#branch
if abs(iout[centre] - ($iout_tran0)) > 0.01 * abs(iout[centre])
  let agree = 0
end
let change = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[centre])
if change > change_pct
  let change_pct = change
end
let iout = vout1#branch
if abs(iout[centre] - ($iout_tran1)) > 0.01 * abs(iout[centre])
  let agree = 0
end
let change = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[centre])
if change > change_pct
  let change_pct = change
end
let iout = vout2#branch
if abs(iout[centre] - ($iout_tran2)) > 0.01 * abs(iout[centre])
  let agree = 0
end
let change = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[centre])
if change > change_pct
  let change_pct = change
end
let iout = vout3#branch
if abs(iout[centre] - ($iout_tran3)) > 0.01 * abs(iout[centre])
  let agree = 0
end
let change = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[centre])
if change > change_pct
  let change_pct = change
end
let iout = vout4#branch
if abs(iout[centre] - ($iout_tran4)) > 0.01 * abs(iout[centre])
  let agree = 0
end
let change = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[centre])
if change > change_pct
  let change_pct = change
end
let iout = vout5#branch
if abs(iout[centre] - ($iout_tran5)) > 0.01 * abs(iout[centre])
  let agree = 0
end
let change = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[centre])
if change > change_pct
  let change_pct = change
end
let iout = vout6#branch
if abs(iout[centre] - ($iout_tran6)) > 0.01 * abs(iout[centre])
  let agree = 0
end
let change = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[centre])
if change > change_pct
  let change_pct = change
end
let iout = vout7#branch
if abs(iout[centre] - ($iout_tran7)) > 0.01 * abs(iout[centre])
  let agree = 0
end
let change = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[centre])
if change > change_pct
  let change_pct = change
end

if icore_op < 1e-6
  echo compliance: core current below 1 uA, no figure
else
  if abs(($icore_tran) - icore_op) > 0.01 * icore_op
    echo compliance: transient and operating point disagree on the core, no figure
  else
    if agree = 0
      echo compliance: transient and operating point disagree on an output, no figure
    else
      let icore_ua = 1e6 * icore_op
      print change_pct icore_ua
    end
  end
end
.endc

.end
