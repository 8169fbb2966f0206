* waveform: 10 us ramp of 2 A/us against a slower 1 A/us ramp, 200 rows, ends at the last point
* expect: wave_points = 200
* expect: wave_last = 10
i1 0 a pwl(0 0 10u 20)
r1 a 0 1
i2 0 b pwl(0 0 10u 10)
r2 b 0 1
.control
tran 10n 10u 0 10n
let wave_first = v(a)
let wave_second = v(b)
set wave_file = /dev/null
.include ../../bench/waveform.inc
.endc
.end
