* Whole circuit from rest under krill_ctrl: EN comes from the controller, run in Icarus through
* d_cosim. Included by bench/top.sh after the run's header, cells, krill_bias, the held common mode
* (held_vcm), the operating point's supply current (idd_op_ua) and the controller's model line.

.param t_request_off=12u
.csparam vdd_c = {vdd}
.csparam idd_op_c = {idd_op_ua}
.csparam t_off_c = {t_request_off}

* SUPPLY
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* CHIP-SIDE STIMULI
* The supply monitor (1.0 V) and the power-on reset (0.8 V) are ideal comparators on VDD, and the
* 20 MHz clock has 1 ns edges. EN_REQ stands high from the start and falls at t_request_off.
.model supply_monitor adc_bridge(in_low=1.0 in_high=1.0 rise_delay=1n fall_delay=1n)
.model power_on_reset adc_bridge(in_low=0.8 in_high=0.8 rise_delay=1n fall_delay=1n)
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p)
vclk clk 0 pulse(0 {vdd} 12.5n 1n 1n 24n 50n)
vrequest en_req 0 pwl(0 {vdd} {t_request_off} {vdd} {t_request_off + 1n} 0)
amonitor [vdd] [supply_ok_d] supply_monitor
apor [vdd] [rst_n_d] power_on_reset
ainputs [clk en_req alive] [clk_d en_req_d alive_d] logic_input

* CONTROLLER
* The fuse strobe and word stay low, so the controller keeps the untrimmed code.
afuse [0 0 0 0 0 0 0] [trim_load_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_input
actrl [clk_d rst_n_d en_req_d alive_d supply_ok_d trim_load_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [en_d ready_d fault_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] krill_ctrl_cosim
aoutputs [en_d ready_d fault_d] [en_drive ready fault] logic_output
ren en_drive en 1k

xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 isnk2 itail pbias nbias krill_bias
.include trim.inc

* NEXT STAGES
.include loads.inc
.include alive_load.inc

* CLIENT FOLLOWER
vtail itail tail 0
xota vdd 0 inp inn out tail krill_ota
vcm cm 0 dc {held_vcm} pwl(0 0 1u {held_vcm})
rin cm inp 1k
lout out inn 1n

.control
set num_threads=1

* FROM REST UNDER THE CONTROLLER
* READY comes before 5 us at every corner. EN_REQ falls at 12 us, and the supply current with EN low
* is read 2 us later, while the core's nodes still discharge, so it reads above the settled current
* (30 nA against 10 nA 10 us later, in a run of the schematic at tt, -40 C, 1.08 V). The core current is read as V(SRC) over R at tt
* (8.81 kOhm); only its ratio to the final value is used.
save vsup#branch v(vdd) v(ready) v(fault) v(xbias.xcore.src)
let tstop = t_off_c + 3.5u
tran 1n $&tstop 0 5n
let isup = -i(vsup)
let icore = abs(v(xbias.xcore.src)) / 8.81e3
meas tran idd_on avg isup from=8u to=11.9u
meas tran idd_off avg isup from=14u to=15.5u
meas tran icore_final avg icore from=10u to=11.9u
meas tran fault_peak max v(fault)
meas tran t_supply_ok when v(vdd)=1.0 rise=1
let ready_level = vdd_c / 2
meas tran t_ready when v(ready)=$&ready_level rise=1

* READY AGAINST THE CORE CURRENT
let ready_high = v(ready) gt ready_level
let ready_error = 100 * ready_high * abs(icore - icore_final) / icore_final
let ready_error_pct = vecmax(ready_error)

* FIGURES
* A controller that never loaded in Icarus leaves READY low, so no READY edge means no figure.
let idd_op = idd_op_c * 1e-6
if fault_peak gt ready_level
  echo top: FAULT rose during the run, no figure
else
  if abs(idd_on - idd_op) > 0.01 * idd_op
    echo top: transient and operating point disagree on the supply current, no figure
  else
    let idd_ua = 1e6 * idd_on
    let idd_off_ua = 1e6 * idd_off
    let ready_us = 1e6 * (t_ready - t_supply_ok)
    print idd_ua idd_off_ua ready_us ready_error_pct
  end
end
.endc
