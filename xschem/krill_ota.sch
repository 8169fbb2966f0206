v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -240 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 1 {name=M3 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -330 280 -350 {}
C {lab_pin.sym} 280 -350 0 0 {name=l1 lab=VDD}
N 280 -300 280 -330 {}
T {load diode, 5 um fingers, wide so VSG
stays near VTP and the top of the window
stays open at ss, 105 C; L = 1 um keeps
the mirror's drain-voltage error from
scaling the UGF with supply and process} -20 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M4 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -330 520 -350 {}
C {lab_pin.sym} 520 -350 0 1 {name=l2 lab=VDD}
N 520 -300 520 -330 {}
T {copy of M3} 560 -370 0 0 0.2 0.2 {}
N 320 -300 480 -300 {}
N 280 -270 280 -240 {}
N 280 -240 400 -240 {}
N 400 -240 400 -300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=M1 l=2.9u w=14.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 240 -100 0 0 {name=l4 lab=INP}
T {pair, W sets the UGF floor near 27 MHz
at ss_cold with the drawn OUT wiring;
two fingers, the drawn ABBA units, since
the model's threshold follows the finger
width; L = 2.9 um narrows the spread 0.4%
against 2.4 um at the same floor, and the
drawn pair's drops fit the load's pitch} -20 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -100 0 1 {name=M2 l=2.9u w=14.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -100 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 560 -100 0 1 {name=l6 lab=INN}
T {matches M1} 600 -60 0 0 0.2 0.2 {}
N 280 -240 280 -200 {}
N 280 -200 280 -130 {}
N 520 -270 520 -200 {}
N 520 -200 520 -130 {}
N 280 -70 280 -40 {}
N 280 -40 400 -40 {}
N 400 -40 520 -40 {}
N 520 -40 520 -70 {}
C {lab_pin.sym} 460 -40 0 1 {name=l7 lab=TAIL}
N 220 -200 280 -200 {}
C {lab_pin.sym} 220 -200 0 1 {name=l9 lab=MIRROR}
C {sg13g2_pr/cap_cmim.sym} 720 -170 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
N 720 -140 720 -120 {}
C {lab_pin.sym} 720 -120 0 1 {name=l11 lab=VSS}
T {1 pF load, 25.8 um
square at 1.5 fF/um2} 700 -100 0 0 0.2 0.2 {}
N 520 -200 720 -200 {}
C {lab_pin.sym} 640 -200 0 1 {name=l13 lab=OUT}
