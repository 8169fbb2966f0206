Krill-Bias trim switches: their share of R and their leakage
.include ../spice/krill_bias.spice

* SUPPLY AND ENABLE
vsup vdd 0 dc 1.08 pwl(0 0 1u 1.08)
ren vdd en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include trim.inc

* NEXT STAGES
.include loads.inc
xlt itail itail vdd vdd sg13_lv_pmos w=60u l=2u ng=1 m=1

.control
set num_threads=1
save v(xdut.xcore.src) v(xdut.xcore.rt0) v(xdut.xcore.rt2) v(xdut.xcore.rt3) v(xdut.xcore.rt5)

* RAMP FROM REST
tran 1n 8u 0 2n
let vsrc_end = v(xdut.xcore.src)[length(time) - 1]
set vsrc_tran = "$&vsrc_end"

* CLOSED SWITCHES AT THE UNTRIMMED CODE
* A closed switch's share of R is its drop over the drop across R, since both carry the core's current
* but for the little that the bypassed section takes. Code 27 closes the switches of TRIM2 and TRIM5.
op
let vsrc_op = v(xdut.xcore.src)
let drop2 = v(xdut.xcore.rt2) - v(xdut.xcore.rt3)
let drop5 = v(xdut.xcore.rt5)
let share_untrimmed = 100 * (drop2 + drop5) / vsrc_op
set share_untrimmed_s = "$&share_untrimmed"
set vsrc_untrimmed_s = "$&vsrc_op"

* EVERY SWITCH CLOSED AT CODE 0
* Every section is bypassed, so the whole drop below RT0 is the switches'.
alterparam trim_code = 0
reset
op
let share_lowest = 100 * v(xdut.xcore.rt0) / v(xdut.xcore.src)
set share_lowest_s = "$&share_lowest"

* OPEN SWITCH ACROSS THE LARGEST SECTION AT CODE 63
alterparam trim_code = 63
reset
op
let leak = @n.xdut.xcore.xmsw5.nsg13_lv_nmos[ids]
let core = @n.xdut.xcore.xm2a.nsg13_lv_nmos[ids] + @n.xdut.xcore.xm2b.nsg13_lv_nmos[ids]
+ + @n.xdut.xcore.xm2c.nsg13_lv_nmos[ids] + @n.xdut.xcore.xm2d.nsg13_lv_nmos[ids]
let leak_share = 100 * leak / core

* FIGURES
let vsrc_tran = $vsrc_tran
let vsrc_untrimmed = $vsrc_untrimmed_s
if vsrc_untrimmed lt 0.03
  echo trim_switch: core current below its working range, no figure
else
  if abs(vsrc_tran - vsrc_untrimmed) gt 0.01 * vsrc_untrimmed
    echo trim_switch: transient and operating point disagree, no figure
  else
    let switch_share_pct = $share_untrimmed_s
    let switch_share_lowest_pct = $share_lowest_s
    let switch_leakage_pct = leak_share
    print switch_share_pct switch_share_lowest_pct switch_leakage_pct
  end
end
.endc
.end
