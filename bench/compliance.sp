Krill-Bias output bank: output current against output voltage
.include ../spice/krill_bias.spice

.param vdd=1.2

* SUPPLY AND ENABLE
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ren vdd en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include trim.inc

* SWEPT OUTPUT VOLTAGE
* Every output is driven together through its own ammeter. The outputs share only gate lines, so each
* current is what it would be alone. The node follows half the supply, so the transient and the
* operating point meet at mid-supply.
emid mid 0 vdd 0 0.5
voff sweep mid dc 0
vout0 isrc0 sweep 0
vout1 isrc1 sweep 0
vout2 isrc2 sweep 0
vout3 isrc3 sweep 0
vout4 isnk0 sweep 0
vout5 isnk1 sweep 0
vout6 isnk2 sweep 0
vout7 itail sweep 0

* M2 BRANCH
* A bench copy of the mirror unit, its drain held at PBIAS, carries MP2's own current and leaves
* PBIAS unloaded.
xpref dref pbias vdd vdd sg13_lv_pmos w=160u l=2u ng=16 m=1
vref dref dhold 0
ehold dhold 0 pbias 0 1

.csparam vdd_c = {vdd}

.control
set num_threads=1
save vref#branch vout0#branch vout1#branch vout2#branch vout3#branch vout4#branch vout5#branch vout6#branch vout7#branch

* FROM REST, AT MID-SUPPLY
tran 2n 20u 0 10n

* SWEEP FROM 0.25 V BELOW THE SUPPLY DOWN TO 0.25 V
* Downward, because the first point is solved from scratch and every branch conducts there.
let high = vdd_c / 2 - 0.25
let low = 0.25 - vdd_c / 2
let step = (low - high) / 64
dc voff $&high $&low $&step vsup $&vdd_c $&vdd_c 1

* EACH OUTPUT AGAINST ITS OWN TRANSIENT
* The transient's vectors are read from its plot, tran1, at mid-supply, the sweep's centre.
let centre = 32
let agree = 1
let change_pct = 0
foreach output 0 1 2 3 4 5 6 7
  let iout = vout{$output}#branch
  let iend = tran1.vout{$output}#branch
  let ifinal = iend[length(iend) - 1]
  if abs(iout[centre] - ifinal) gt 0.01 * abs(iout[centre])
    let agree = 0
  end
  let change = 100 * (vecmax(iout) - vecmin(iout)) / abs(iout[centre])
  if change gt change_pct
    let change_pct = change
  end
end
let icore_op = vref#branch[centre]
let icore_end = tran1.vref#branch
let icore_tran = icore_end[length(icore_end) - 1]

* FIGURES
if icore_op lt 1e-6
  echo compliance: core current below 1 uA, no figure
else
  if abs(icore_tran - icore_op) gt 0.01 * icore_op
    echo compliance: transient and operating point disagree on the core, no figure
  else
    if agree eq 0
      echo compliance: transient and operating point disagree on an output, no figure
    else
      let icore_ua = 1e6 * icore_op
      print change_pct icore_ua
    end
  end
end
.endc

.end
