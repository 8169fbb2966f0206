Krill-Bias output bank: spread and systematic error of the eight outputs from rest
.include ../spice/krill_bias.spice

.param vdd=1.2

* SUPPLY AND ENABLE
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ren vdd en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive osrc0 osrc1 osrc2 osrc3 osnk0 osnk1 osnk2 otail pbias nbias krill_bias
.include trim.inc

* AMMETERS AND NEXT STAGES
vsrc0 osrc0 isrc0 0
vsrc1 osrc1 isrc1 0
vsrc2 osrc2 isrc2 0
vsrc3 osrc3 isrc3 0
vsnk0 isnk0 osnk0 0
vsnk1 isnk1 osnk1 0
vsnk2 isnk2 osnk2 0
vtail itail otail 0
.include loads.inc
xlt itail itail vdd vdd sg13_lv_pmos w=60u l=2u ng=1 m=1

* M2 BRANCH
* A bench copy of the mirror unit, its drain held at PBIAS, carries MP2's own current and leaves
* PBIAS unloaded. It reads the same on an extracted core, where MP2 has no name.
xpref dref pbias vdd vdd sg13_lv_pmos w=160u l=2u ng=16 m=1
vref dref dhold 0
ehold dhold 0 pbias 0 1

.control
set num_threads=1
save vref#branch vsrc0#branch vsrc1#branch vsrc2#branch vsrc3#branch vsnk0#branch vsnk1#branch vsnk2#branch vtail#branch

* RAMP FROM REST
tran 2n 20u 0 10n
let last = length(time) - 1
let iref_end = vref#branch[last]
let itail_end = vtail#branch[last]
set iref_tran = "$&iref_end"
set itail_tran = "$&itail_end"

* OPERATING POINT AT THE FINAL SUPPLY
op
let iref = vref#branch
let src = vector(4)
let src[0] = vsrc0#branch
let src[1] = vsrc1#branch
let src[2] = vsrc2#branch
let src[3] = vsrc3#branch
let snk = vector(4)
let snk[0] = vsnk0#branch
let snk[1] = vsnk1#branch
let snk[2] = vsnk2#branch
let snk[3] = vtail#branch / 6

* FIGURES
let iref_tran = $iref_tran
let itail_tran = $itail_tran
if iref lt 1e-6
  echo bank: core current below 1 uA, no figure
else
  if abs(iref_tran - iref) gt 0.01 * iref
    echo bank: transient and operating point disagree on the core, no figure
  else
    if abs(itail_tran - vtail#branch) gt 0.01 * abs(vtail#branch)
      echo bank: transient and operating point disagree on ITAIL, no figure
    else
      .include bank_figures.inc
      let icore_ua = 1e6 * iref
      let isrc_ua = 1e6 * mean(src)
      let isnk_ua = 1e6 * mean(snk)
      print icore_ua isrc_ua isnk_ua
    end
  end
end
.endc

.end
