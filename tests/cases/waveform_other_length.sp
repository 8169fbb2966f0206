* waveform: second vector of another length, must write nothing
* expect: none wave_points
i1 0 a pwl(0 0 10u 10)
r1 a 0 1
.control
tran 10n 10u 0 10n
let wave_first = v(a)
let wave_second = vector(5)
set wave_file = /dev/null
.include ../../bench/waveform.inc
.endc
.end
