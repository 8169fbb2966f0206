v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -720 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -680 0 0 {name=p3 lab=EN}
C {ipin.sym} -500 -640 0 0 {name=p4 lab=PBIAS}
C {opin.sym} -500 -600 0 0 {name=p5 lab=ISRC0}
C {opin.sym} -500 -560 0 0 {name=p6 lab=ISRC1}
C {opin.sym} -500 -520 0 0 {name=p7 lab=ISRC2}
C {opin.sym} -500 -480 0 0 {name=p8 lab=ISRC3}
C {opin.sym} -500 -440 0 0 {name=p9 lab=ISNK0}
C {opin.sym} -500 -400 0 0 {name=p10 lab=ISNK1}
C {opin.sym} -500 -360 0 0 {name=p11 lab=ISNK2}
C {opin.sym} -500 -320 0 0 {name=p12 lab=ITAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=MF l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -730 120 -750 {}
C {lab_pin.sym} 120 -750 0 1 {name=l1 lab=VDD}
N 120 -700 120 -730 {}
T {feeder, the core mirror unit,
so the reference sees the core
current. It is the only bank
device left on PBIAS, so the
core's line carries no filter} -250 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=MFC l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -560 0 1 {name=l2 lab=VDD}
T {feeder drop, a PMOS diode in
series that feeds the reference's
diode half: NF sits one VSG above
NREF, which holds the feeder's VSD
near the core diode's 0.36 V at
1.2 V} 380 -600 0 0 0.2 0.2 {}
N 120 -670 120 -620 {}
N 120 -620 120 -330 {}
N 120 -620 320 -620 {}
N 320 -620 320 -590 {}
C {lab_pin.sym} 120 -450 0 0 {name=l3 lab=NF}
N 320 -530 320 -500 {}
N 320 -500 320 -400 {}
N 320 -400 320 -330 {}
N 320 -500 260 -500 {}
N 260 -500 260 -560 {}
N 260 -560 280 -560 {}
C {lab_pin.sym} 320 -370 0 1 {name=l4 lab=NREF}
N 320 -400 240 -400 {}
N 240 -400 240 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=MS0 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -730 720 -750 {}
C {lab_pin.sym} 720 -750 0 1 {name=l5 lab=VDD}
N 720 -670 720 -650 {}
C {lab_pin.sym} 720 -650 0 1 {name=l6 lab=ISRC0}
N 720 -700 720 -730 {}
T {source, equal to the
reference unit for 1:1} 740 -800 0 0 0.2 0.2 {}
N 680 -700 680 -780 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MS1 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -730 920 -750 {}
C {lab_pin.sym} 920 -750 0 1 {name=l7 lab=VDD}
N 920 -670 920 -650 {}
C {lab_pin.sym} 920 -650 0 1 {name=l8 lab=ISRC1}
N 920 -700 920 -730 {}
T {source, equal to the
reference unit for 1:1} 940 -800 0 0 0.2 0.2 {}
N 880 -700 880 -780 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=MS2 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 -730 1120 -750 {}
C {lab_pin.sym} 1120 -750 0 1 {name=l9 lab=VDD}
N 1120 -670 1120 -650 {}
C {lab_pin.sym} 1120 -650 0 1 {name=l10 lab=ISRC2}
N 1120 -700 1120 -730 {}
T {source, equal to the
reference unit for 1:1} 1140 -800 0 0 0.2 0.2 {}
N 1080 -700 1080 -780 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MS3 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -730 1320 -750 {}
C {lab_pin.sym} 1320 -750 0 1 {name=l11 lab=VDD}
N 1320 -670 1320 -650 {}
C {lab_pin.sym} 1320 -650 0 1 {name=l12 lab=ISRC3}
N 1320 -700 1320 -730 {}
T {source, equal to the
reference unit for 1:1} 1340 -800 0 0 0.2 0.2 {}
N 1280 -700 1280 -780 {}
N 80 -700 80 -780 {}
N 80 -780 200 -780 {}
N 680 -780 1280 -780 {}
C {lab_pin.sym} 200 -780 0 1 {name=l13 lab=PBIAS}
C {lab_pin.sym} 680 -780 0 0 {name=l54 lab=PREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MRAT l=1u w=104u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -300 0 1 {name=l14 lab=VSS}
T {upper half of the reference's
high half, half a unit with
its drain at NF: the two
halves put the reference's
drains at about 0.27 and 0.75
V, so their sum matches
outputs near 0.5 V} -250 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MRAB l=4u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -100 0 1 {name=l15 lab=VSS}
T {lower half of the reference's
high half, one finger of a
sink unit; the two lower
halves add up to a unit's 104
um2} -250 -140 0 0 0.2 0.2 {}
N 80 -300 80 -200 {}
N 80 -200 80 -100 {}
N 120 -270 120 -130 {}
C {lab_pin.sym} 120 -240 0 1 {name=l16 lab=MRA_MID}
N 120 -70 120 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MRBT l=1u w=104u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -300 0 1 {name=l17 lab=VSS}
T {upper half of the
reference's diode half,
drain at NREF} 330 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MRBB l=4u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l18 lab=VSS}
T {lower half of the
reference's diode half,
one finger of a sink unit} 330 -60 0 0 0.2 0.2 {}
N 280 -300 280 -200 {}
N 280 -200 280 -100 {}
N 320 -270 320 -130 {}
C {lab_pin.sym} 320 -240 0 1 {name=l19 lab=MRB_MID}
N 320 -70 320 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MK0T l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -300 0 1 {name=l20 lab=VSS}
N 520 -330 520 -350 {}
C {lab_pin.sym} 520 -350 0 1 {name=l21 lab=ISNK0}
T {upper half of a sink unit,
208u/1u in 16 fingers of
13 um: the width lifts the
lower half's drain to
about 0.1 V, where it
follows this half's DIBL
less} 530 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MK0B l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -100 0 1 {name=l22 lab=VSS}
T {lower half, 26u/4u: 104
um2 sets the 0.6%
matching, runs near
triode} 530 -60 0 0 0.2 0.2 {}
N 480 -300 480 -200 {}
N 480 -200 480 -100 {}
N 520 -270 520 -130 {}
C {lab_pin.sym} 520 -240 0 1 {name=l23 lab=MK0_MID}
N 520 -70 520 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MK1T l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=VSS}
N 720 -330 720 -350 {}
C {lab_pin.sym} 720 -350 0 1 {name=l25 lab=ISNK1}
T {upper half of a sink unit,
208u/1u in 16 fingers of
13 um: the width lifts the
lower half's drain to
about 0.1 V, where it
follows this half's DIBL
less} 730 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MK1B l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -100 0 1 {name=l26 lab=VSS}
T {lower half, 26u/4u: 104
um2 sets the 0.6%
matching, runs near
triode} 730 -60 0 0 0.2 0.2 {}
N 680 -300 680 -200 {}
N 680 -200 680 -100 {}
N 720 -270 720 -130 {}
C {lab_pin.sym} 720 -240 0 1 {name=l27 lab=MK1_MID}
N 720 -70 720 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MK2T l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -300 0 1 {name=l28 lab=VSS}
N 920 -330 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l29 lab=ISNK2}
T {upper half of a sink unit,
208u/1u in 16 fingers of
13 um: the width lifts the
lower half's drain to
about 0.1 V, where it
follows this half's DIBL
less} 930 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MK2B l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -100 0 1 {name=l30 lab=VSS}
T {lower half, 26u/4u: 104
um2 sets the 0.6%
matching, runs near
triode} 930 -60 0 0 0.2 0.2 {}
N 880 -300 880 -200 {}
N 880 -200 880 -100 {}
N 920 -270 920 -130 {}
C {lab_pin.sym} 920 -240 0 1 {name=l31 lab=MK2_MID}
N 920 -70 920 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MT0T l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 1 {name=l32 lab=VSS}
T {upper half of a tail unit,
one of six, equal to a
sink unit} 1130 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MT0B l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -100 0 1 {name=l33 lab=VSS}
T {lower half, 26u/4u: 104
um2 sets the 0.6%
matching, runs near
triode} 1130 -60 0 0 0.2 0.2 {}
N 1080 -300 1080 -200 {}
N 1080 -200 1080 -100 {}
N 1120 -270 1120 -130 {}
C {lab_pin.sym} 1120 -240 0 1 {name=l34 lab=MT0_MID}
N 1120 -70 1120 20 {}
N 1120 -330 1120 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MT1T l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -300 0 1 {name=l35 lab=VSS}
T {upper half of a tail unit,
one of six, equal to a
sink unit} 1330 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MT1B l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -100 0 1 {name=l36 lab=VSS}
T {lower half, 26u/4u: 104
um2 sets the 0.6%
matching, runs near
triode} 1330 -60 0 0 0.2 0.2 {}
N 1280 -300 1280 -200 {}
N 1280 -200 1280 -100 {}
N 1320 -270 1320 -130 {}
C {lab_pin.sym} 1320 -240 0 1 {name=l37 lab=MT1_MID}
N 1320 -70 1320 20 {}
N 1320 -330 1320 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MT2T l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -300 0 1 {name=l38 lab=VSS}
T {upper half of a tail unit,
one of six, equal to a
sink unit} 1530 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MT2B l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -100 0 1 {name=l39 lab=VSS}
T {lower half, 26u/4u: 104
um2 sets the 0.6%
matching, runs near
triode} 1530 -60 0 0 0.2 0.2 {}
N 1480 -300 1480 -200 {}
N 1480 -200 1480 -100 {}
N 1520 -270 1520 -130 {}
C {lab_pin.sym} 1520 -240 0 1 {name=l40 lab=MT2_MID}
N 1520 -70 1520 20 {}
N 1520 -330 1520 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=MT3T l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -300 0 1 {name=l41 lab=VSS}
T {upper half of a tail unit,
one of six, equal to a
sink unit} 1730 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MT3B l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -100 0 1 {name=l42 lab=VSS}
T {lower half, 26u/4u: 104
um2 sets the 0.6%
matching, runs near
triode} 1730 -60 0 0 0.2 0.2 {}
N 1680 -300 1680 -200 {}
N 1680 -200 1680 -100 {}
N 1720 -270 1720 -130 {}
C {lab_pin.sym} 1720 -240 0 1 {name=l43 lab=MT3_MID}
N 1720 -70 1720 20 {}
N 1720 -330 1720 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MT4T l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -300 0 1 {name=l44 lab=VSS}
T {upper half of a tail unit,
one of six, equal to a
sink unit} 1930 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MT4B l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -100 0 1 {name=l45 lab=VSS}
T {lower half, 26u/4u: 104
um2 sets the 0.6%
matching, runs near
triode} 1930 -60 0 0 0.2 0.2 {}
N 1880 -300 1880 -200 {}
N 1880 -200 1880 -100 {}
N 1920 -270 1920 -130 {}
C {lab_pin.sym} 1920 -240 0 1 {name=l46 lab=MT4_MID}
N 1920 -70 1920 20 {}
N 1920 -330 1920 -360 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MT5T l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -300 0 1 {name=l47 lab=VSS}
T {upper half of a tail unit,
one of six, equal to a
sink unit} 2130 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MT5B l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -100 0 1 {name=l48 lab=VSS}
T {lower half, 26u/4u: 104
um2 sets the 0.6%
matching, runs near
triode} 2130 -60 0 0 0.2 0.2 {}
N 2080 -300 2080 -200 {}
N 2080 -200 2080 -100 {}
N 2120 -270 2120 -130 {}
C {lab_pin.sym} 2120 -240 0 1 {name=l49 lab=MT5_MID}
N 2120 -70 2120 20 {}
N 2120 -330 2120 -360 {}
N 80 -200 280 -200 {}
N 480 -200 2080 -200 {}
C {lab_pin.sym} 480 -200 0 0 {name=l55 lab=NGATE}
N 1120 -360 2120 -360 {}
C {lab_pin.sym} 1600 -360 0 1 {name=l50 lab=ITAIL}
N 120 20 2120 20 {}
C {lab_pin.sym} 1600 20 0 1 {name=l51 lab=NFOOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MFOOT l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 180 320 200 {}
C {lab_pin.sym} 320 200 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 280 150 0 0 {name=l53 lab=EN}
N 320 150 320 180 {}
T {EN footer under every NMOS unit, minimum
length: the short device has the highest
threshold, so it leaks least when off
and drops a few mV when on} 430 130 0 0 0.2 0.2 {}
N 320 120 320 20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MPRA l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -730 2420 -760 {}
N 2420 -700 2420 -730 {}
C {lab_pin.sym} 2420 -760 0 1 {name=l56 lab=VDD}
N 2420 -670 2420 -620 {}
N 2380 -700 2340 -700 {}
N 2340 -700 2340 -620 {}
N 2340 -620 2420 -620 {}
C {lab_pin.sym} 2420 -620 0 1 {name=l57 lab=PREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -700 0 0 {name=MPRB l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 -730 2720 -760 {}
N 2720 -700 2720 -730 {}
C {lab_pin.sym} 2720 -760 0 1 {name=l58 lab=VDD}
N 2720 -670 2720 -620 {}
C {lab_pin.sym} 2720 -620 0 1 {name=l59 lab=PCAS}
N 2680 -700 2640 -700 {}
C {lab_pin.sym} 2640 -700 0 0 {name=l60 lab=PREF}
T {the sources' reference, one unit in
two halves: MPRA is the diode, MPRB
drains at PCAS, nearer the outputs'
voltage. The sources and CP hang on
PREF, so CP charges from MKP's current
and never from the core} 2300 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -700 0 0 {name=MPU l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3020 -730 3020 -760 {}
N 3020 -700 3020 -730 {}
C {lab_pin.sym} 3020 -760 0 1 {name=l61 lab=VDD}
N 3020 -670 3020 -620 {}
C {lab_pin.sym} 3020 -620 0 1 {name=l62 lab=PREF}
C {lab_pin.sym} 2980 -700 0 0 {name=l63 lab=EN}
T {EN low pulls PREF up, since the
diode alone would let CP run the
sources for tens of microseconds} 3060 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -680 0 0 {name=CP0 model=cap_cmim w=62.3e-6 l=79.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3400 -680 0 0 {name=CP1 model=cap_cmim w=62.3e-6 l=79.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3500 -680 0 0 {name=CP2 model=cap_cmim w=62.3e-6 l=79.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 -680 0 0 {name=CP3 model=cap_cmim w=62.3e-6 l=79.5e-6 m=1 spiceprefix=X}
N 3300 -710 3300 -740 {}
N 3300 -740 3600 -740 {}
N 3400 -710 3400 -740 {}
N 3500 -710 3500 -740 {}
N 3600 -710 3600 -740 {}
C {lab_pin.sym} 3300 -740 0 0 {name=l64 lab=PREF}
N 3300 -650 3300 -620 {}
N 3300 -620 3600 -620 {}
N 3400 -650 3400 -620 {}
N 3500 -650 3500 -620 {}
N 3600 -650 3600 -620 {}
C {lab_pin.sym} 3300 -620 0 0 {name=l65 lab=VDD}
T {CP and CN lie over the bank's
rows. CP (29.7 pF) takes most of
the area, since above 100 kHz the
sources' ripple falls as 1/CP.
CN (11.5 pF) with RN puts the
sinks' corner near 1 MHz} 3300 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -480 0 0 {name=MKPC l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -510 2720 -540 {}
C {lab_pin.sym} 2720 -540 0 1 {name=l66 lab=PREF}
C {lab_pin.sym} 2680 -480 0 0 {name=l67 lab=NF}
C {lab_pin.sym} 2720 -480 0 1 {name=l68 lab=VSS}
T {cascode from NF: PREF follows the
supply, and MKP's gate-drain
capacitance would carry that
ripple onto NGATE. 10u/1u, since a
104u/0.5u cascode with MPR as one
diode left the sources 2.9% above
the core} 2760 -560 0 0 0.2 0.2 {}
N 2720 -450 2720 -330 {}
C {lab_pin.sym} 2720 -390 0 1 {name=l69 lab=PCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=MKPT l=1u w=208u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -300 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=MKPB l=4u w=26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -100 0 1 {name=l71 lab=VSS}
N 2680 -300 2680 -100 {}
C {lab_pin.sym} 2680 -200 0 0 {name=l72 lab=NGATE}
N 2720 -270 2720 -130 {}
C {lab_pin.sym} 2720 -240 0 1 {name=l73 lab=MKP_MID}
N 2720 -70 2720 20 {}
C {lab_pin.sym} 2720 20 0 1 {name=l74 lab=NFOOT}
T {MKP, a sink unit that feeds
the sources' reference} 2760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -300 0 0 {name=RN0 w=0.5u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 -140 0 0 {name=RN1 w=0.5u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2400 -330 2400 -360 {}
C {lab_pin.sym} 2400 -360 0 0 {name=l75 lab=NREF}
N 2400 -270 2400 -170 {}
C {lab_pin.sym} 2400 -220 0 0 {name=l76 lab=RN_MID}
N 2400 -110 2400 -60 {}
C {lab_pin.sym} 2400 -60 0 0 {name=l77 lab=NGATE}
T {RN into NGATE, held to VSS by CN:
the sinks, the tail and MKP sit on
the filtered line, the reference
halves stay on NREF, whose diode
they are. 13.6 kOhm: about 28 kOhm
gained the tail 10 %/V at 1 MHz,
nothing at the sources, and cost
1.8 us of settling} 2200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -140 0 0 {name=CN0 model=cap_cmim w=48.2e-6 l=79.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3100 -140 0 0 {name=CN1 model=cap_cmim w=48.2e-6 l=79.5e-6 m=1 spiceprefix=X}
N 3000 -170 3000 -200 {}
N 3000 -200 3100 -200 {}
N 3100 -170 3100 -200 {}
C {lab_pin.sym} 3000 -200 0 0 {name=l78 lab=NGATE}
N 3000 -110 3000 -80 {}
N 3000 -80 3100 -80 {}
N 3100 -110 3100 -80 {}
C {lab_pin.sym} 3000 -80 0 0 {name=l79 lab=VSS}
