* Lower edge: the bank's tail leaves saturation where it loses more than 1% of its current for
* each 10 mV lower at TAIL (d ln I / dV above 1 /V). The bank's devices are found from their
* currents because they are renumbered once the bank is extracted.
* Upper edge: the first of the diode-side input device (xm1) and the output PMOS (xm4) to reach
* VDS = VDSAT, from the kit model's own saturation voltage.
* The sweep runs down from the supply, because its first point is solved from scratch and with
* the input at 0 V the pair is off and its nodes float.
save v(inp) v(out) v(tail) v(xota.mirror) vtail#branch @n.xota.xm1.nsg13_lv_nmos[vdss] @n.xota.xm4.nsg13_lv_pmos[vdss]
dc vcm $&vdd_c 0 -2m vsup $&vdd_c $&vdd_c 1
let tail_current = abs(i(vtail)) + 1e-12
let tail_slope = deriv(ln(tail_current)) / (deriv(v(tail)) + 1e-9)
let tail_floor = 1
let margin_tail = tail_floor - tail_slope
let margin_pair = v(xota.mirror) - v(tail) - abs(@n.xota.xm1.nsg13_lv_nmos[vdss])
let margin_load = vdd_c - v(out) - abs(@n.xota.xm4.nsg13_lv_pmos[vdss])
let margin_top = (margin_pair + margin_load - abs(margin_pair - margin_load)) / 2
let cm_low = 0
let cm_high = 0
meas dc cm_low find v(inp) when margin_tail=0 fall=1
meas dc cm_high find v(inp) when margin_top=0 rise=1
set window_s = 0
if (cm_low gt 0) & (cm_high gt 0)
  set window_s = 1
  let vcm_set = (cm_low + cm_high) / 2
  let cm_margin_mv = 1000 * (cm_high - cm_low) / 2
  set cm_margin_s = "$&cm_margin_mv"
  alter @vcm[dc] = vcm_set
  alter @vcm[pwl] = [ 0 0 1e-6 $&vcm_set ]
end

