* Settling of the core current after a supply ramp or an enable edge.
* Needs icore (A) in the transient plot, iop (A) from the operating point, and tcross (s).
* The figure is left out when the core stays off or the transient disagrees with the operating point,
* so that a core resting at zero can never pass as settled.
let settle_last = length(icore) - 1
let settle_final = icore[settle_last]
let settle_dev = abs(icore - settle_final) - 0.02 * abs(settle_final)
meas tran settle_exit when settle_dev=0 cross=last
if settle_final < 1e-6
  echo settle: final core current below 1 uA, no figure
else
  if abs(settle_final - iop) > 0.01 * abs(iop)
    echo settle: transient and operating point disagree, no figure
  else
    let settle_us = 1e6 * (settle_exit - tcross)
    if settle_us < 0
      let settle_us = 0
    end
    print settle_us
  end
end
