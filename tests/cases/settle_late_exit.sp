* settle: a small dip at 5 us after a large one at 2 us, last exit counts
* expect: settle_us = 4.8
i1 0 n pwl(0 0 1u 10u 2u 5u 3u 10u 5u 10u 5.2u 9.6u 5.4u 10u 10u 10u)
r1 n 0 1
.control
tran 10n 10u
let icore = v(n)
let iop = 10u
let tcross = 0.5u
.include ../../bench/settle.inc
.endc
.end
