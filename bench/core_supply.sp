Krill-Bias core with its start-up: core current over a slow supply ramp from rest
.param t_settle=10u
.param t_ramp=100u

* SUPPLY AND ENABLE
* The supply rises to 1.08 V in 1 us, rests until t_settle, then ramps slowly to 1.32 V.
vsup vdd 0 dc 1.08 pwl(0 0 1u 1.08 {t_settle} 1.08 {t_settle + t_ramp} 1.32)
ren vdd en 1k

xcore vdd 0 en pbias nbias trim0 trim1 trim2 trim3 trim4 trim5 krill_core
.include trim.inc
xstartup vdd 0 en pbias nbias alive krill_startup

* NEXT STAGE OF ALIVE
.include alive_load.inc

.csparam t_settle_c = {t_settle}
.csparam t_ramp_c = {t_ramp}

.control
set num_threads=1
save v(xcore.src) v(vdd)

* FROM REST, THEN THE SLOW RAMP
* The core current is read as the voltage across R at SRC, which keeps its name once extracted.
let tstop = t_settle_c + t_ramp_c
tran 5n $&tstop 0 20n
let vsrc = v(xcore.src)
meas tran vsrc_low find v(xcore.src) at=$&t_settle_c
let ramp = time ge t_settle_c
let change = 100 * abs(vsrc - vsrc_low) * ramp / vsrc_low
let change_pct = vecmax(change)
let vsrc_high = vsrc[length(time) - 1]
set vsrc_low_s = "$&vsrc_low"
set vsrc_high_s = "$&vsrc_high"
set change_s = "$&change_pct"

* OPERATING POINTS AT BOTH ENDS
dc vsup 1.08 1.32 0.24
let vsrc_op = v(xcore.src)
let vsrc_low = $vsrc_low_s
let vsrc_high = $vsrc_high_s

* FIGURE
* 30 mV across R lies well below the slowest healthy core, about 64 mV at ss and -40 C.
if vsrc_op[0] lt 0.03
  echo core_supply: core current below its working range, no figure
else
  if abs(vsrc_low - vsrc_op[0]) gt 0.01 * vsrc_op[0] or abs(vsrc_high - vsrc_op[1]) gt 0.01 * vsrc_op[1]
    echo core_supply: transient and operating point disagree, no figure
  else
    let change_pct = $change_s
    print change_pct
  end
end

* DATASHEET WAVEFORM
setplot tran1
let wave_first = v(vdd)
let wave_second = v(xcore.src)
set wave_file = core_supply_wave.txt
.include waveform.inc
.endc
.end
