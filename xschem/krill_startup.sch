v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 -480 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=NBIAS}
C {opin.sym} 0 -400 0 0 {name=p6 lab=ALIVE}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MS l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l2 lab=PBIAS}
N 320 -400 320 -430 {}
T {sense copy, equal to the core mirror
unit} 360 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MD1 l=22u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -120 320 -100 {}
C {lab_pin.sym} 320 -100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 280 -150 0 0 {name=l4 lab=VDD}
N 320 -150 320 -120 {}
T {pull-down, always on, sets the fall
trip: 0.46 uA at ss, 105 C, 1.08 V to
1.75 uA at ff, -40 C, 1.32 V} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -150 0 0 {name=MD2 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -150 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 460 -150 0 0 {name=l6 lab=VDD}
T {extra pull-down while ALIVE is
low, about 0.5 uA more, so the
rise trip stays at most 2.4 uA
(ff, -40 C, 1.32 V)} 590 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 50 0 0 {name=MH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 80 500 100 {}
C {lab_pin.sym} 500 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 460 50 0 0 {name=l8 lab=SENSEB}
N 500 50 500 80 {}
T {hysteresis switch} 540 0 0 0 0.2 0.2 {}
N 320 -370 320 -260 {}
N 320 -260 320 -180 {}
N 320 -260 500 -260 {}
N 500 -260 500 -180 {}
N 500 -260 760 -260 {}
C {lab_pin.sym} 400 -260 0 1 {name=l9 lab=SENSE}
N 500 -120 500 20 {}
C {lab_pin.sym} 500 -50 0 1 {name=l10 lab=HYST}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MA1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -350 820 -370 {}
C {lab_pin.sym} 820 -370 0 1 {name=l11 lab=VDD}
N 820 -320 820 -350 {}
T {first inverter} 840 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -170 820 -150 {}
C {lab_pin.sym} 820 -150 0 1 {name=l12 lab=VSS}
N 820 -200 820 -170 {}
T {first inverter} 840 -150 0 0 0.2 0.2 {}
N 820 -290 820 -230 {}
N 780 -320 760 -320 {}
N 760 -320 760 -200 {}
N 760 -200 780 -200 {}
N 820 -260 980 -260 {}
C {lab_pin.sym} 900 -260 0 1 {name=l13 lab=SENSEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -320 0 0 {name=MA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 -350 1040 -370 {}
C {lab_pin.sym} 1040 -370 0 1 {name=l14 lab=VDD}
N 1040 -320 1040 -350 {}
T {ALIVE driver} 1060 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -200 0 0 {name=MA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 -170 1040 -150 {}
C {lab_pin.sym} 1040 -150 0 1 {name=l15 lab=VSS}
N 1040 -200 1040 -170 {}
T {ALIVE driver} 1060 -150 0 0 0.2 0.2 {}
N 1040 -290 1040 -230 {}
N 1000 -320 980 -320 {}
N 980 -320 980 -200 {}
N 980 -200 1000 -200 {}
N 1040 -260 1180 -260 {}
C {lab_pin.sym} 1180 -260 0 1 {name=l16 lab=ALIVE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MK1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -430 1420 -450 {}
C {lab_pin.sym} 1420 -450 0 1 {name=l17 lab=VDD}
N 1420 -400 1420 -430 {}
T {injector gate, off with EN low; 2u/0.5u
gives about 40 uA so NBIAS lifts VCN
through MCS} 1500 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -260 0 0 {name=MK2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -260 0 1 {name=l18 lab=VDD}
N 1420 -230 1420 -210 {}
C {lab_pin.sym} 1420 -210 0 1 {name=l19 lab=NBIAS}
C {lab_pin.sym} 1380 -260 0 0 {name=l20 lab=ALIVE}
T {injector, off once ALIVE rises} 1460 -220 0 0 0.2 0.2 {}
N 1420 -370 1420 -290 {}
C {lab_pin.sym} 1420 -330 0 1 {name=l21 lab=KICK}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -30 820 -50 {}
C {lab_pin.sym} 820 -50 0 1 {name=l22 lab=VDD}
N 820 0 820 -30 {}
T {enable inverter, minimum} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 150 820 170 {}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=VSS}
N 820 120 820 150 {}
T {enable inverter, minimum} 840 170 0 0 0.2 0.2 {}
N 820 30 820 90 {}
N 780 0 760 0 {}
N 760 0 760 120 {}
N 760 120 780 120 {}
N 760 60 720 60 {}
C {lab_pin.sym} 720 60 0 0 {name=l24 lab=EN}
N 820 60 1340 60 {}
N 1340 60 1340 -400 {}
N 1340 -400 1380 -400 {}
C {lab_pin.sym} 1000 60 0 1 {name=l25 lab=ENB}
