* ripple: no DC currents handed in
* expect: error ripple_1mhz_pct
vsup vdd 0 dc 1.2 ac 1
r0 vdd n0 10k
c0 vdd n0 20p
vout0 n0 0 dc 0.6
r1 vdd n1 10k
c1 vdd n1 20p
vout1 n1 0 dc 0.6
r2 vdd n2 10k
c2 vdd n2 40p
vout2 n2 0 dc 0.8
r3 vdd n3 10k
vout3 n3 0 dc 0.6
r4 vdd n4 10k
c4 vdd n4 20p
vout4 n4 0 dc 1.7
r5 vdd n5 10k
vout5 n5 0 dc 1.8
r6 vdd n6 10k
c6 vdd n6 20p
vout6 n6 0 dc 1.8
r7 vdd n7 10k
c7 vdd n7 20p
vout7 n7 0 dc 1.8
.control
op
set op_plot = $curplot
ac dec 20 100 100meg
set ripple_file = /dev/null
.include ../../bench/ripple.inc
.endc
.end
