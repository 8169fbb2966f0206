* waveform: second vector missing, must fail
* expect: error wave_points
i1 0 a pwl(0 0 10u 10)
r1 a 0 1
.control
tran 10n 10u 0 10n
let wave_first = v(a)
set wave_file = /dev/null
.include ../../bench/waveform.inc
.endc
.end
