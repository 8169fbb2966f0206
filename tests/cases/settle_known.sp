* settle: overshoot and return, crossing at 0.5 us
* expect: settle_us = 1.3
i1 0 n pwl(0 0 1u 10u 1.5u 10.5u 2u 10u 10u 10u)
r1 n 0 1
.control
tran 10n 10u
let icore = v(n)
let iop = 10u
let tcross = 0.5u
.include ../../bench/settle.inc
.endc
.end
