* ripple: the first source and the last sink are the largest, the tail leads at 1 MHz and the sources at 100 kHz; each output 10 kOhm and k x 20 pF from a 1.2 V supply
* expect: ripple_source_1mhz_pct = 676.23
* expect: ripple_sink_1mhz_pct = 321.19
* expect: ripple_tail_1mhz_pct = 908.9
* expect: ripple_tail_1khz_pct = 142.86
* expect: ripple_1mhz_pct = 908.9
* expect: ripple_100khz_pct = 257.77
vsup vdd 0 dc 1.2 ac 1
r0 vdd n0 10k
c0 vdd n0 40p
vout0 n0 0 dc 0.8
r1 vdd n1 10k
c1 vdd n1 20p
vout1 n1 0 dc 0.6
r2 vdd n2 10k
c2 vdd n2 20p
vout2 n2 0 dc 0.6
r3 vdd n3 10k
vout3 n3 0 dc 0.6
r4 vdd n4 10k
c4 vdd n4 20p
vout4 n4 0 dc 1.8
r5 vdd n5 10k
vout5 n5 0 dc 1.8
r6 vdd n6 10k
c6 vdd n6 20p
vout6 n6 0 dc 1.7
r7 vdd n7 10k
c7 vdd n7 100p
vout7 n7 0 dc 1.9
.control
op
set op_plot = $curplot
let held_dc = vector(8)
foreach output 0 1 2 3 4 5 6 7
  let held_dc[$output] = vout{$output}#branch
end
ac dec 20 100 100meg
let held_dc = {$op_plot}.held_dc
set ripple_file = /dev/null
.include ../../bench/ripple.inc
.endc
.end
