* Whole circuit from rest under krill_ctrl: EN and TRIM0..TRIM5 come from the controller, run in Icarus
* through d_cosim. Included by bench/top.sh after the run's header, cells, krill_bias, the held common mode
* (held_vcm), the operating point's supply current (idd_op_ua) and the controller's model line.

.param t_load=12u t_code=8u loads=6 t_down=50u
.param t_request_off={t_load + loads * t_code}
.csparam vdd_c = {vdd}
.csparam idd_op_c = {idd_op_ua}
.csparam t_load_c = {t_load}
.csparam t_code_c = {t_code}
.csparam loads_c = {loads}
.csparam t_off_c = {t_request_off}
.csparam t_down_c = {t_down}

* SUPPLY
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* CHIP-SIDE STIMULI
* The supply monitor (1.0 V) and the power-on reset (0.8 V) are ideal comparators on VDD. The 20 MHz clock
* runs inside the controller's shell. EN_REQ stands high from the start and falls after the last load.
.model supply_monitor adc_bridge(in_low=1.0 in_high=1.0 rise_delay=1n fall_delay=1n)
.model power_on_reset adc_bridge(in_low=0.8 in_high=0.8 rise_delay=1n fall_delay=1n)
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=200p t_fall=200p)
vrequest en_req 0 pwl(0 {vdd} {t_request_off} {vdd} {t_request_off + 1n} 0)
amonitor [vdd] [supply_ok_d] supply_monitor
apor [vdd] [rst_n_d] power_on_reset
ainputs [en_req alive] [en_req_d alive_d] logic_input

* FUSE STROBE AND WORD
* One strobe every t_code from t_load loads the codes 0, 63, 0, 20, 34 and 27 from the words 27, 36, 27,
* 15, 57 and 0 (code = word xor 27), so the last load is a blank word. Each word stands from 100 ns
* before its strobe until 100 ns before the next one.
.param word1=27 word2=36 word3=27 word4=15 word5=57 word6=0
.func fuse_level(word, weight) {vdd * (floor(word / weight) - 2 * floor(word / (2 * weight)))}
.subckt fuse_bit out weight=1
vbit out 0 pwl(0 0
+ {t_load - 100n} 0 {t_load - 99n} {fuse_level(word1, weight)}
+ {t_load + t_code - 100n} {fuse_level(word1, weight)} {t_load + t_code - 99n} {fuse_level(word2, weight)}
+ {t_load + 2 * t_code - 100n} {fuse_level(word2, weight)} {t_load + 2 * t_code - 99n} {fuse_level(word3, weight)}
+ {t_load + 3 * t_code - 100n} {fuse_level(word3, weight)} {t_load + 3 * t_code - 99n} {fuse_level(word4, weight)}
+ {t_load + 4 * t_code - 100n} {fuse_level(word4, weight)} {t_load + 4 * t_code - 99n} {fuse_level(word5, weight)}
+ {t_load + 5 * t_code - 100n} {fuse_level(word5, weight)} {t_load + 5 * t_code - 99n} {fuse_level(word6, weight)})
.ends
vstrobe trim_load 0 pulse(0 {vdd} {t_load} 1n 1n 200n {t_code} {loads})
xword0 code0 fuse_bit weight=1
xword1 code1 fuse_bit weight=2
xword2 code2 fuse_bit weight=4
xword3 code3 fuse_bit weight=8
xword4 code4 fuse_bit weight=16
xword5 code5 fuse_bit weight=32
afuse [trim_load code5 code4 code3 code2 code1 code0]
+ [trim_load_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_input

* CONTROLLER
* TRIM leaves it through the same bridges and 1 kOhm as EN.
actrl [rst_n_d en_req_d alive_d supply_ok_d trim_load_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [en_d ready_d fault_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] krill_ctrl_cosim
aoutputs [en_d ready_d fault_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [en_drive ready fault trim5_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] logic_output
ren en_drive en 1k
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
rtrim5 trim5_drive trim5 1k

xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 alive osrc0 osrc1 osrc2 osrc3 osnk0 osnk1 osnk2 itail pbias nbias krill_bias

* AMMETERS AND NEXT STAGES
vsrc0 osrc0 isrc0 0
vsrc1 osrc1 isrc1 0
vsrc2 osrc2 isrc2 0
vsrc3 osrc3 isrc3 0
vsnk0 isnk0 osnk0 0
vsnk1 isnk1 osnk1 0
vsnk2 isnk2 osnk2 0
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

* FROM REST, THROUGH THE LOADS, TO EN LOW
* READY comes before 8 us at every corner. The clock runs in Icarus, so the time steps follow the
* circuit alone, up to 20 ns, which must stay below the controller's output delay set in bench/top.sh.
save vsup#branch v(vdd) v(ready) v(fault) v(xbias.xcore.src) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
save vsrc0#branch vsrc1#branch vsrc2#branch vsrc3#branch vsnk0#branch vsnk1#branch vsnk2#branch vtail#branch
let tstop = t_off_c + t_down_c
tran 1n $&tstop 0 20n
let isup = -i(vsup)
let level = vdd_c / 2
let ready_high = v(ready) gt level
let code = (v(trim0) gt level) + 2 * (v(trim1) gt level) + 4 * (v(trim2) gt level)
let code = code + 8 * (v(trim3) gt level) + 16 * (v(trim4) gt level) + 32 * (v(trim5) gt level)
set figures_s = 1

* CORE CURRENT
* R moves with the code, so the core current is read as V(SRC) against its own final value at the same
* code, where R cancels. Each code's final value is the mean over the last 0.5 us before the next strobe.
let icore = abs(v(xbias.xcore.src))

* FROM REST AT THE UNTRIMMED CODE
let t_first = t_load_c + 100n
meas tran idd_on avg isup from=8u to=11.9u
meas tran icore_final avg icore from=10u to=11.9u
meas tran code_rest avg code from=0.1u to=11.9u
meas tran fault_peak max v(fault)
meas tran t_supply_ok when v(vdd)=1.0 rise=1
meas tran t_ready when v(ready)=$&level rise=1
let ready_error = 100 * ready_high * (time le t_first) * abs(icore - icore_final) / icore_final
let ready_error_pct = vecmax(ready_error)

* OUTPUTS FROM REST
* Every output current is read through its ammeter and held to its own final value at the same code
* while READY stands, over the same stretches as the core current.
let output_error_pct = 0
foreach meter vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1 vsnk2 vtail
  let iout = abs({$meter}#branch)
  let out_final = -1
  meas tran out_final avg iout from=10u to=11.9u
  if out_final le 0
    echo top: no final current through $meter, no figure
    set figures_s = 0
  end
  let out_error = 100 * ready_high * (time le t_first) * abs(iout / out_final - 1)
  if vecmax(out_error) > output_error_pct
    let output_error_pct = vecmax(out_error)
  end
end
echo top: largest output error with READY up from rest $&output_error_pct %
if abs(code_rest - 27) > 0.01
  echo top: the controller did not hold the untrimmed code from reset, no figure
  set figures_s = 0
end

* CODE CHANGES
* A load reaches TRIM on the third clock edge after its strobe, so nothing moves in the first 100 ns
* after a strobe, and each code is judged from its arrival to 100 ns after the next strobe. The settling
* time runs from the arrival to the last exit from 2% of the new code's final value.
compose codes values 27 0 63 0 20 34 27
let trim_settle_us = 0
let trim_ready_error_pct = 0
let load = 0
while load < loads_c
  let strobe = t_load_c + load * t_code_c
  let next = strobe + t_code_c
  let judged_to = next + 100n
  let final_from = next - 0.5u
  let code_from = codes[load]
  let code_to = codes[load + 1]
  let code_mid = (code_from + code_to) / 2
  let t_change = -1
  if code_to > code_from
    meas tran t_change when code=$&code_mid rise=1 from=$&strobe
  else
    meas tran t_change when code=$&code_mid fall=1 from=$&strobe
  end
  meas tran code_final avg code from=$&final_from to=$&next
  meas tran change_final avg icore from=$&final_from to=$&next
  if (t_change < strobe) | (abs(code_final - code_to) > 0.01)
    echo top: the load at $&strobe s did not give code $&code_to, no figure
    set figures_s = 0
  else
    let change_dev = abs(icore / change_final - 1) - 0.02
    meas tran dev_first max change_dev from=$&t_change to=$&final_from
    meas tran dev_last max change_dev from=$&final_from to=$&next
    let settle = 0
    if dev_last > 0
      let settle = next - t_change
    else
      if dev_first > 0
        meas tran t_exit when change_dev=0 cross=last from=$&t_change to=$&next
        let settle = t_exit - t_change
      end
    end
    let change_error = 100 * ready_high * (time ge t_change) * (time le judged_to) * abs(icore / change_final - 1)
    let change_error_pct = vecmax(change_error)
    let t_back = -1
    meas tran t_back when v(ready)=$&level rise=1 from=$&t_change
    let settle_us = 1e6 * settle
    if t_back > t_change
      let back_us = 1e6 * (t_back - t_change)
      echo top: code $&code_from to $&code_to settles in $&settle_us us, READY back after $&back_us us
    else
      echo top: code $&code_from to $&code_to settles in $&settle_us us, READY not back
    end
    echo top: largest error with READY up $&change_error_pct %

    * OUTPUTS AT THE NEW CODE
    let load_output_error = 0
    foreach meter vsrc0 vsrc1 vsrc2 vsrc3 vsnk0 vsnk1 vsnk2 vtail
      let iout = abs({$meter}#branch)
      let out_final = -1
      meas tran out_final avg iout from=$&final_from to=$&next
      if out_final le 0
        echo top: no final current through $meter at code $&code_to, no figure
        set figures_s = 0
      end
      let out_error = 100 * ready_high * (time ge t_change) * (time le judged_to) * abs(iout / out_final - 1)
      if vecmax(out_error) > load_output_error
        let load_output_error = vecmax(out_error)
      end
    end
    echo top: largest output error with READY up $&load_output_error %
    if load_output_error > output_error_pct
      let output_error_pct = load_output_error
    end
    if settle_us > trim_settle_us
      let trim_settle_us = settle_us
    end
    if change_error_pct > trim_ready_error_pct
      let trim_ready_error_pct = change_error_pct
    end
  end
  let load = load + 1
end

* EN LOW
* EN_REQ falls after the last load, which restored the untrimmed code. The supply current is the mean
* over the last 5 us of t_down with EN low, when the leakage has settled.
let down_from = t_off_c + t_down_c - 5u
meas tran idd_off avg isup from=$&down_from to=$&tstop

* FIGURES
* A controller that never loaded in Icarus leaves READY low, so no READY edge means no figure.
let idd_op = idd_op_c * 1e-6
if fault_peak gt level
  echo top: FAULT rose during the run, no figure
  set figures_s = 0
end
if abs(idd_on - idd_op) > 0.01 * idd_op
  echo top: transient and operating point disagree on the supply current, no figure
  set figures_s = 0
end
if $figures_s
  let idd_ua = 1e6 * idd_on
  let idd_off_ua = 1e6 * idd_off
  let ready_us = 1e6 * (t_ready - t_supply_ok)
  print idd_ua idd_off_ua ready_us ready_error_pct trim_settle_us trim_ready_error_pct output_error_pct
end
.endc
