* Sweeps vcm at the supply window_vdd, with EN's source ven at the same level, and measures the
* window named window_name.
* The sweep runs down from the supply, because its first point is solved from scratch and with
* the input at 0 V the pair is off and its nodes float.
save v(vdd) v(inp) v(out) v(tail) v(xota.mirror) vtail#branch @n.xpair_copy.nsg13_lv_nmos[vdss] @n.xload_copy.nsg13_lv_pmos[vdss]
alter @ven[dc] = $window_vdd
dc vcm $window_vdd 0 -2m vsup $window_vdd $window_vdd 1
let window_cm = v(inp)
let window_tail_current = abs(i(vtail)) + 1e-12
let window_tail = v(tail)
let window_margin_pair = v(xota.mirror) - v(tail) - abs(@n.xpair_copy.nsg13_lv_nmos[vdss])
let window_margin_load = v(vdd) - v(out) - abs(@n.xload_copy.nsg13_lv_pmos[vdss])
.include window.inc
