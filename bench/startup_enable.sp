Krill-Bias start-up from the enable edge
.include dut.inc

.param vdd=1.2 ten_us=5
.csparam vdd_c = {vdd}
.csparam ten_c = {ten_us}
.csparam tstop_c = {ten_us*1e-6 + 6e-6}

* SUPPLY AND ENABLE
vsup vdd 0 pwl(0 0 1u {vdd})
* EN sits at the supply in the operating point and starts low in the transient.
ven enin 0 dc {vdd} pwl(0 0 {ten_us*1e-6} 0 {ten_us*1e-6 + 100e-12} {vdd})
ren enin en 1k

xdut vdd 0 en alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias_probed

* OUTPUT LOADS
xls0 isrc0 isrc0 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xls1 isrc1 isrc1 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xls2 isrc2 isrc2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xls3 isrc3 isrc3 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xlk0 isnk0 isnk0 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xlk1 isnk1 isnk1 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xlk2 isnk2 isnk2 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xlt itail itail vdd vdd sg13_lv_pmos w=60u l=2u ng=1 m=1

.control
set num_threads=1
* The core current is the M2 branch, read at its mirror diode, because the cascode bias branches
* share the core's supply pin.
save @n.xdut.xcore.xmp2.nsg13_lv_pmos[ids] v.xdut.vkick#branch

* OPERATING POINT
dc vsup $&vdd_c $&vdd_c 1
let iop_dc = abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[ids])
set iop_s = "$&iop_dc"

* EDGE
tran 1n $&tstop_c 0 2n
let icore = abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[ids])
let iop = $iop_s
let tcross = ten_c * 1e-6
.include settle.inc

let kick_last = length(icore) - 1
let kick_na = 1e9 * abs(i(v.xdut.vkick)[kick_last])
if settle_final > 1e-6
  if abs(settle_final - iop) <= 0.01 * abs(iop)
    print kick_na
  end
end
.endc
.end
