* Lower edge: the bank's tail leaves saturation where its output conductance per unit current,
* d ln I / dV at TAIL, reaches twice its smallest value in the sweep. The bank's devices are
* found from their currents because they are renumbered once the bank is extracted.
* Upper edge: the first of the diode-side input device (xm1) and the output PMOS (xm4) to reach
* VDS = VDSAT, from the kit model's own saturation voltage.
save v(inp) v(out) v(tail) v(xota.mirror) vtail#branch @n.xota.xm1.nsg13_lv_nmos[vdss] @n.xota.xm4.nsg13_lv_pmos[vdss]
dc vcm 0 $&vdd_c 2m vsup $&vdd_c $&vdd_c 1
let tail_current = abs(i(vtail)) + 1e-12
let tail_slope = deriv(ln(tail_current)) / (deriv(v(tail)) + 1e-9)
let tail_floor = 2 * vecmin(tail_slope)
let margin_tail = tail_floor - tail_slope
let margin_pair = v(xota.mirror) - v(tail) - abs(@n.xota.xm1.nsg13_lv_nmos[vdss])
let margin_load = vdd_c - v(out) - abs(@n.xota.xm4.nsg13_lv_pmos[vdss])
let margin_top = (margin_pair + margin_load - abs(margin_pair - margin_load)) / 2
let cm_low = 0
let cm_high = 0
meas dc cm_low find v(inp) when margin_tail=0 rise=last
meas dc cm_high find v(inp) when margin_top=0 fall=last
set window_s = 0
if (cm_low gt 0) & (cm_high gt 0)
  set window_s = 1
  let vcm_set = (cm_low + cm_high) / 2
  let cm_margin_mv = 1000 * (cm_high - cm_low) / 2
  set cm_margin_s = "$&cm_margin_mv"
  alter @vcm[dc] = vcm_set
  alter @vcm[pwl] = [ 0 0 1e-6 $&vcm_set ]
end

