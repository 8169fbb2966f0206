Krill-Bias core headroom at the bottom of the supply range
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

* MARGINS AT THE OPERATING POINT
* Every core device that conducts in operation is checked. The start-up diode MCS is reverse biased
* once the core runs, the EN switches, the enable inverter and the trim NORs sit at the rails, and the trim
* switches are closed or open switches, so they are left out.
op
let vsrc_op = v(xdut.xcore.src)
let margin = 1
let device = abs(@n.xdut.xcore.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmp1.nsg13_lv_pmos[vdss])
let margin = device lt margin ? device : margin
let device = abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmp2.nsg13_lv_pmos[vdss])
let margin = device lt margin ? device : margin
let device = abs(@n.xdut.xcore.xmpc1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmpc1.nsg13_lv_pmos[vdss])
let margin = device lt margin ? device : margin
let device = abs(@n.xdut.xcore.xmpb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmpb.nsg13_lv_pmos[vdss])
let margin = device lt margin ? device : margin
let device = abs(@n.xdut.xcore.xmpd.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmpd.nsg13_lv_pmos[vdss])
let margin = device lt margin ? device : margin
let device = @n.xdut.xcore.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
let margin = device lt margin ? device : margin
let device = @n.xdut.xcore.xmc2.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmc2.nsg13_lv_nmos[vdss]
let margin = device lt margin ? device : margin
let device = @n.xdut.xcore.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2a.nsg13_lv_nmos[vdss]
let margin = device lt margin ? device : margin
let device = @n.xdut.xcore.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2b.nsg13_lv_nmos[vdss]
let margin = device lt margin ? device : margin
let device = @n.xdut.xcore.xm2c.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2c.nsg13_lv_nmos[vdss]
let margin = device lt margin ? device : margin
let device = @n.xdut.xcore.xm2d.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm2d.nsg13_lv_nmos[vdss]
let margin = device lt margin ? device : margin
let device = @n.xdut.xcore.xmnb.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmnb.nsg13_lv_nmos[vdss]
let margin = device lt margin ? device : margin
let device = @n.xdut.xcore.xmnp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmnp.nsg13_lv_nmos[vdss]
let margin = device lt margin ? device : margin

* FIGURE
* 30 mV across R lies well below the slowest healthy core, about 64 mV at ss and -40 C.
let vsrc_tran = $vsrc_tran
if vsrc_op lt 0.03
  echo headroom: core current below its working range, no figure
else
  if abs(vsrc_tran - vsrc_op) gt 0.01 * vsrc_op
    echo headroom: transient and operating point disagree, no figure
  else
    let core_margin_mv = 1000 * margin
    print core_margin_mv
  end
end
.endc
.end
