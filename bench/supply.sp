Krill-Bias core current over the supply range
.include dut.inc

* SUPPLY AND ENABLE
vsup vdd 0 pwl(0 0 1u 1.08)
ren vdd en 1k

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

* CORE CURRENT
* The core current is the M2 branch, read at its mirror diode, because the cascode bias branches
* share the core's supply pin.
save @n.xdut.xcore.xmp2.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xmp1.nsg13_lv_pmos[vds] @n.xdut.xcore.xmp1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xmpc1.nsg13_lv_pmos[vds] @n.xdut.xcore.xmpc1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xmp2.nsg13_lv_pmos[vds] @n.xdut.xcore.xmp2.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xmc2.nsg13_lv_nmos[vds] @n.xdut.xcore.xmc2.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm2a.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm2b.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2b.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm2c.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2c.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xm2d.nsg13_lv_nmos[vds] @n.xdut.xcore.xm2d.nsg13_lv_nmos[vdss]

* HEADROOM AT 1.08 V
dc vsup 1.08 1.08 1
let iop_dc = abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[ids])
set iop_s = "$&iop_dc"
let margin = 1
let device_margin = abs(@n.xdut.xcore.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmp1.nsg13_lv_pmos[vdss])
if device_margin < margin
  let margin = device_margin
end
let device_margin = abs(@n.xdut.xcore.xmpc1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmpc1.nsg13_lv_pmos[vdss])
if device_margin < margin
  let margin = device_margin
end
let device_margin = abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[vdss])
if device_margin < margin
  let margin = device_margin
end
let device_margin = abs(@n.xdut.xcore.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm1.nsg13_lv_nmos[vdss])
if device_margin < margin
  let margin = device_margin
end
let device_margin = abs(@n.xdut.xcore.xmc2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmc2.nsg13_lv_nmos[vdss])
if device_margin < margin
  let margin = device_margin
end
let device_margin = abs(@n.xdut.xcore.xm2a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss])
if device_margin < margin
  let margin = device_margin
end
let device_margin = abs(@n.xdut.xcore.xm2b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm2b.nsg13_lv_nmos[vdss])
if device_margin < margin
  let margin = device_margin
end
let device_margin = abs(@n.xdut.xcore.xm2c.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm2c.nsg13_lv_nmos[vdss])
if device_margin < margin
  let margin = device_margin
end
let device_margin = abs(@n.xdut.xcore.xm2d.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xm2d.nsg13_lv_nmos[vdss])
if device_margin < margin
  let margin = device_margin
end
let core_margin_mv = 1000 * margin
set margin_s = "$&core_margin_mv"

* SUPPLY STEP
dc vsup 1.08 1.32 0.01
let isweep = abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[ids])
let change = 100 * abs(isweep - isweep[0]) / isweep[0]
let change_pct = vecmax(change)
set change_s = "$&change_pct"

* RAMP FROM REST
tran 1n 8u 0 2n
let icore = abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[ids])
let ifinal = icore[length(icore) - 1]
let iop = $iop_s
if ifinal > 1e-6
  if abs(ifinal - iop) <= 0.01 * abs(iop)
    let change_pct = $change_s
    let core_margin_mv = $margin_s
    print change_pct core_margin_mv
  else
    echo supply: transient and operating point disagree, no figure
  end
else
  echo supply: final core current below 1 uA, no figure
end
.endc
.end
