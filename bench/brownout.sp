Krill-Bias recovery from a supply dip
.include ../spice/krill_bias.spice

.param vdip=0.4 vnom=1.2 tdip=10u
.csparam vnom_c = {vnom}
.csparam tcross_c = {tdip + 6u + 1u * (1.08 - vdip) / (vnom - vdip)}
.csparam tstop_c = {tdip + 15u}

* SUPPLY AND ENABLE
* The bench holds its own 1.2 V around the dip, so that the return edge crosses 1.08 V at every corner.
vsup vdd 0 dc {vnom} pwl(0 0 1u {vnom} {tdip} {vnom} {tdip + 1u} {vdip} {tdip + 6u} {vdip} {tdip + 7u} {vnom})
ren vdd en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include trim.inc

* NEXT STAGES
.include loads.inc
xlt itail itail vdd vdd sg13_lv_pmos w=60u l=2u ng=1 m=1

.control
set num_threads=1
* The core current is read as V(SRC) over R at tt (8.81 kOhm), which extraction keeps. It holds the
* M2 branch and the VCN bias branch (I/8), and R's corner spread is far inside the 1 uA floor.
save v(xdut.xcore.src)

* OPERATING POINT AT 1.2 V
op
let iop_dc = abs(v(xdut.xcore.src)) / 8.81e3
set iop_s = "$&iop_dc"

* FROM REST, THEN THE DIP
tran 1n $&tstop_c 0 5n
let icore = abs(v(xdut.xcore.src)) / 8.81e3
let iop = $iop_s
let tcross = tcross_c
.include settle.inc
.endc
.end
