Krill-Bias core current over the supply range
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
save v(xdut.xcore.src)

* RAMP FROM REST
tran 1n 8u 0 2n
let vsrc_end = v(xdut.xcore.src)[length(time) - 1]
set vsrc_tran = "$&vsrc_end"

* SUPPLY SWEEP
* The core current is read as the voltage across R at SRC, which carries the M2 branch and the VCN
* bias branch. Both follow the core current, and SRC keeps its name once the core is extracted.
dc vsup 1.08 1.32 0.01
let vsrc = v(xdut.xcore.src)
let vsrc_op = vsrc[0]
let change = 100 * abs(vsrc - vsrc_op) / vsrc_op
let change_pct = vecmax(change)

* FIGURE
* 30 mV across R lies well below the slowest healthy core, about 64 mV at ss and -40 C.
let vsrc_tran = $vsrc_tran
if vsrc_op lt 0.03
  echo supply: core current below its working range, no figure
else
  if abs(vsrc_tran - vsrc_op) gt 0.01 * vsrc_op
    echo supply: transient and operating point disagree, no figure
  else
    print change_pct
  end
end
.endc
.end
