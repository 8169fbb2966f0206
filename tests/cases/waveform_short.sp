* waveform: fewer solver points than rows keeps every point (ngspice 45 stores 21 here)
* expect: wave_points = 21
* expect: wave_last = 10
i1 0 a pwl(0 0 10u 10)
r1 a 0 1
.control
tran 1u 10u 0 1u
let wave_first = v(a)
let wave_second = v(a)
set wave_file = /dev/null
.include ../../bench/waveform.inc
.endc
.end
