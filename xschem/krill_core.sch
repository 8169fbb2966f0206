v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror unit, feeds M1; 16 fingers of 10u/2u
give a low VSG for the M2 branch's headroom
on a 320 um2 gate, since the bank's copies
load PBIAS and set the settling; wide
fingers raise the PMOS threshold} 290 -660 0 0 0.2 0.2 {}
T {cascode on MP1, holds its VSD against the
supply; 32 fingers of 4u/1u keep it in weak
inversion, and the low VSG under VCP leaves MP1
its VSD at -40 C with the wider MPD} 290 -500 0 0 0.2 0.2 {}
T {unit, gm/ID 9 at 10 uA; 143 um2, twice the
area for 1% current sigma, because the core
pair sets half the client UGF's mismatch} 290 -240 0 0 0.2 0.2 {}
T {mirror diode on the M2 branch, equal to MP1} 780 -650 0 0 0.2 0.2 {}
T {cascode on M2, weak inversion for the least VDSAT
and VGS; 10 um fingers keep every N+ area within
15 um of a substrate tie, and 40 of them lower VGS
so that D2 keeps M2 saturated at -40 C with the
flatter VCN of MNB} 780 -470 0 0 0.2 0.2 {}
T {one of four units of M1, K = 4} 740 -262 0 0 0.2 0.2 {}
T {one of four units of M1, K = 4} 1000 -262 0 0 0.2 0.2 {}
T {one of four units of M1, K = 4} 1260 -262 0 0 0.2 0.2 {}
T {one of four units of M1, K = 4} 1520 -262 0 0 0.2 0.2 {}
T {R at code 27 (TRIM 011011) equals four 8.3u
segments, which set the 10 uA branch current
at tt, 27 C with M2 body effect in the loop, so
gm1 R sits below 1; the ladder is at the right} 1240 -100 0 0 0.2 0.2 {}
T {two fingers of the mirror unit, I/8 for the
VCN diode; no cascode, because VCN only sets
MC2's gate and a 2% move of I/8 shifts D2 by
about 1 mV} 1850 -690 0 0 0.2 0.2 {}
T {VCN diode on SRC, so VCN tracks I R; held
near moderate inversion so that its VGS rises
less when hot and MC2 keeps its VDS at ss, low
R, 1.08 V, 105 C} 1810 -140 0 0 0.2 0.2 {}
T {start-up path: NBIAS injection lifts
VCN, off once VCN sits above NBIAS; wide, so
that MC2 conducts and PBIAS slews while the
injector runs} 2250 -400 0 0 0.2 0.2 {}
T {VCP diode: its VSG sets VSD(MP1) + VSG(MPC1);
0.7 um wide so that VCP stays above MNP's VDSAT
at ss, low R, 105 C, and short so that MP1 keeps
its VSD at -40 C} 2650 -690 0 0 0.2 0.2 {}
T {VCP sink at about I/2 on NBIAS; long so that
its current follows M1's over temperature, and
scaled with M1's unit, because the lv NMOS
threshold falls with length} 2610 -260 0 0 0.2 0.2 {}
T {enable inverter, minimum} 680 380 0 0 0.2 0.2 {}
T {enable inverter, minimum} 680 600 0 0 0.2 0.2 {}
T {EN low: NBIAS to VSS} 840 640 0 0 0.2 0.2 {}
T {EN low: VCN to VSS} 1100 640 0 0 0.2 0.2 {}
T {EN low: PBIAS to VDD} 1440 610 0 0 0.2 0.2 {}
T {EN low: VCP to VDD} 1700 610 0 0 0.2 0.2 {}
N 580 -650 580 -600 {}
N 580 -200 580 -150 {}
N 580 -570 580 -470 {}
N 580 -410 580 -260 {}
N 580 -260 580 -230 {}
N 580 -260 620 -260 {}
N 620 -260 620 -120 {}
N 720 -650 720 -600 {}
N 650 -600 680 -600 {}
N 720 -570 720 -540 {}
N 650 -540 720 -540 {}
N 650 -600 650 -540 {}
N 720 -540 720 -420 {}
N 720 -280 720 -230 {}
N 720 -170 720 -140 {}
N 680 -200 680 -120 {}
N 980 -280 980 -230 {}
N 980 -170 980 -140 {}
N 940 -200 940 -120 {}
N 1240 -280 1240 -230 {}
N 1240 -170 1240 -140 {}
N 1200 -200 1200 -120 {}
N 1500 -280 1500 -230 {}
N 1500 -170 1500 -140 {}
N 1460 -200 1460 -120 {}
N 720 -360 720 -280 {}
N 1240 -280 1500 -280 {}
N 1200 -120 1460 -120 {}
N 1240 -140 1500 -140 {}
N 1770 -650 1770 -600 {}
N 1770 -170 1770 -150 {}
N 1770 -260 1770 -230 {}
N 1710 -300 1770 -300 {}
N 1710 -300 1710 -200 {}
N 1710 -200 1730 -200 {}
N 2170 -380 2170 -360 {}
N 2110 -380 2170 -380 {}
N 2110 -380 2110 -330 {}
N 2110 -330 2130 -330 {}
N 2170 -300 2170 -260 {}
N 1770 -260 2170 -260 {}
N 2570 -650 2570 -600 {}
N 2570 -200 2570 -150 {}
N 2570 -520 2570 -230 {}
N 2510 -520 2570 -520 {}
N 2510 -600 2510 -520 {}
N 2510 -600 2530 -600 {}
N 620 400 620 450 {}
N 620 550 620 600 {}
N 620 500 620 520 {}
N 560 450 580 450 {}
N 560 500 560 550 {}
N 560 550 580 550 {}
N 520 500 560 500 {}
N 620 500 760 500 {}
N 760 500 760 580 {}
N 760 580 780 580 {}
N 760 500 1020 500 {}
N 1020 500 1020 580 {}
N 1020 580 1040 580 {}
N 820 530 820 550 {}
N 820 580 820 630 {}
N 1080 530 1080 550 {}
N 1080 580 1080 630 {}
N 1420 580 1420 600 {}
N 1420 500 1420 550 {}
N 1680 580 1680 600 {}
N 1680 500 1680 550 {}
N 620 -600 650 -600 {}
N 620 -120 680 -120 {}
N 720 -280 980 -280 {}
N 720 -140 980 -140 {}
N 680 -120 940 -120 {}
N 980 -280 1240 -280 {}
N 980 -140 1240 -140 {}
N 940 -120 1200 -120 {}
N 1770 -570 1770 -300 {}
N 1770 -300 1770 -260 {}
N 2570 -570 2570 -520 {}
N 560 450 560 500 {}
N 620 480 620 500 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 -400 0 0 {name=p6 lab=TRIM0}
C {ipin.sym} 0 -360 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} 0 -320 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} 0 -280 0 0 {name=p9 lab=TRIM3}
C {ipin.sym} 0 -240 0 0 {name=p10 lab=TRIM4}
C {ipin.sym} 0 -200 0 0 {name=p11 lab=TRIM5}
C {iopin.sym} 0 -480 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=NBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 1 {name=MP1 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -650 0 0 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 1 {name=MPC1 l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -440 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 620 -440 0 1 {name=l3 lab=VCP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 1 {name=M1 l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 580 -520 0 0 {name=l5 lab=DP1}
C {lab_pin.sym} 580 -320 0 0 {name=l6 lab=NBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MP2 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -650 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -390 0 0 {name=MC2 l=1u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 680 -390 0 0 {name=l9 lab=VCN}
C {lab_pin.sym} 720 -480 0 1 {name=l10 lab=PBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M2A l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -200 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=M2B l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -200 0 0 {name=M2C l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -200 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=M2D l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1360 -280 0 1 {name=l15 lab=D2}
C {lab_pin.sym} 1300 -140 0 1 {name=l16 lab=SRC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -600 0 0 {name=MPB l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -650 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1730 -600 0 0 {name=l22 lab=PBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -200 0 0 {name=MNB l=2.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1770 -150 0 1 {name=l24 lab=SRC}
C {lab_pin.sym} 1770 -480 0 1 {name=l25 lab=VCN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -330 0 0 {name=MCS l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 -330 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2170 -380 0 1 {name=l27 lab=NBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -600 0 0 {name=MPD l=0.25u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 -650 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -200 0 0 {name=MNP l=7.1u w=5.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 -150 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2530 -200 0 0 {name=l30 lab=NBIAS}
C {lab_pin.sym} 2570 -400 0 1 {name=l31 lab=VCP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 600 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 520 500 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 700 500 0 1 {name=l35 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 580 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l36 lab=NBIAS}
C {lab_pin.sym} 820 630 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 580 0 0 {name=MNDC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 530 0 1 {name=l38 lab=VCN}
C {lab_pin.sym} 1080 630 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 550 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 600 0 1 {name=l40 lab=PBIAS}
C {lab_pin.sym} 1420 500 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 550 0 0 {name=l42 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 550 0 0 {name=MPUC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 600 0 1 {name=l43 lab=VCP}
C {lab_pin.sym} 1680 500 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1640 550 0 0 {name=l45 lab=EN}
C {sg13g2_pr/rppd.sym} 3000 -600 0 0 {name=RF1 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 -630 0 0 {name=ltrim1 lab=SRC ladder=1}
C {lab_pin.sym} 3000 -570 0 0 {name=ltrim2 lab=RF1 ladder=1}
T {fixed part of R, one unit} 3960 -610 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/rppd.sym} 3000 -420 0 0 {name=RF2 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 -450 0 0 {name=ltrim3 lab=RF1 ladder=1}
C {lab_pin.sym} 3000 -390 0 0 {name=ltrim4 lab=RF2 ladder=1}
T {fixed part of R, one unit} 3960 -430 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/rppd.sym} 3000 -240 0 0 {name=RF3 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 -270 0 0 {name=ltrim5 lab=RF2 ladder=1}
C {lab_pin.sym} 3000 -210 0 0 {name=ltrim6 lab=RF3 ladder=1}
T {fixed part of R, one unit} 3960 -250 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/rppd.sym} 3000 -60 0 0 {name=RF4_0 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 -90 0 0 {name=ltrim7 lab=RF3 ladder=1}
C {lab_pin.sym} 3000 -30 0 0 {name=ltrim8 lab=RT0 ladder=1}
C {sg13g2_pr/rppd.sym} 3060 -60 0 0 {name=RF4_1 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3060 -90 0 0 {name=ltrim9 lab=RF3 ladder=1}
C {lab_pin.sym} 3060 -30 0 0 {name=ltrim10 lab=RT0 ladder=1}
C {sg13g2_pr/rppd.sym} 3120 -60 0 0 {name=RF4_2 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3120 -90 0 0 {name=ltrim11 lab=RF3 ladder=1}
C {lab_pin.sym} 3120 -30 0 0 {name=ltrim12 lab=RT0 ladder=1}
C {sg13g2_pr/rppd.sym} 3180 -60 0 0 {name=RF4_3 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3180 -90 0 0 {name=ltrim13 lab=RF3 ladder=1}
C {lab_pin.sym} 3180 -30 0 0 {name=ltrim14 lab=RT0 ladder=1}
C {sg13g2_pr/rppd.sym} 3240 -60 0 0 {name=RF4_4 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3240 -90 0 0 {name=ltrim15 lab=RF3 ladder=1}
C {lab_pin.sym} 3240 -30 0 0 {name=ltrim16 lab=RT0 ladder=1}
C {sg13g2_pr/rppd.sym} 3300 -60 0 0 {name=RF4_5 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3300 -90 0 0 {name=ltrim17 lab=RF3 ladder=1}
C {lab_pin.sym} 3300 -30 0 0 {name=ltrim18 lab=RT0 ladder=1}
C {sg13g2_pr/rppd.sym} 3360 -60 0 0 {name=RF4_6 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3360 -90 0 0 {name=ltrim19 lab=RF3 ladder=1}
C {lab_pin.sym} 3360 -30 0 0 {name=ltrim20 lab=RT0 ladder=1}
C {sg13g2_pr/rppd.sym} 3420 -60 0 0 {name=RF4_7 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3420 -90 0 0 {name=ltrim21 lab=RF3 ladder=1}
C {lab_pin.sym} 3420 -30 0 0 {name=ltrim22 lab=RT0 ladder=1}
T {fixed part of R, 8 units in parallel} 3960 -70 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/rppd.sym} 3000 120 0 0 {name=RB0_0 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 90 0 0 {name=ltrim23 lab=RT0 ladder=1}
C {lab_pin.sym} 3000 150 0 0 {name=ltrim24 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3060 120 0 0 {name=RB0_1 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3060 90 0 0 {name=ltrim25 lab=RT0 ladder=1}
C {lab_pin.sym} 3060 150 0 0 {name=ltrim26 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3120 120 0 0 {name=RB0_2 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3120 90 0 0 {name=ltrim27 lab=RT0 ladder=1}
C {lab_pin.sym} 3120 150 0 0 {name=ltrim28 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3180 120 0 0 {name=RB0_3 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3180 90 0 0 {name=ltrim29 lab=RT0 ladder=1}
C {lab_pin.sym} 3180 150 0 0 {name=ltrim30 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3240 120 0 0 {name=RB0_4 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3240 90 0 0 {name=ltrim31 lab=RT0 ladder=1}
C {lab_pin.sym} 3240 150 0 0 {name=ltrim32 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3300 120 0 0 {name=RB0_5 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3300 90 0 0 {name=ltrim33 lab=RT0 ladder=1}
C {lab_pin.sym} 3300 150 0 0 {name=ltrim34 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3360 120 0 0 {name=RB0_6 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3360 90 0 0 {name=ltrim35 lab=RT0 ladder=1}
C {lab_pin.sym} 3360 150 0 0 {name=ltrim36 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3420 120 0 0 {name=RB0_7 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3420 90 0 0 {name=ltrim37 lab=RT0 ladder=1}
C {lab_pin.sym} 3420 150 0 0 {name=ltrim38 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3480 120 0 0 {name=RB0_8 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3480 90 0 0 {name=ltrim39 lab=RT0 ladder=1}
C {lab_pin.sym} 3480 150 0 0 {name=ltrim40 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3540 120 0 0 {name=RB0_9 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3540 90 0 0 {name=ltrim41 lab=RT0 ladder=1}
C {lab_pin.sym} 3540 150 0 0 {name=ltrim42 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3600 120 0 0 {name=RB0_10 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3600 90 0 0 {name=ltrim43 lab=RT0 ladder=1}
C {lab_pin.sym} 3600 150 0 0 {name=ltrim44 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3660 120 0 0 {name=RB0_11 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3660 90 0 0 {name=ltrim45 lab=RT0 ladder=1}
C {lab_pin.sym} 3660 150 0 0 {name=ltrim46 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3720 120 0 0 {name=RB0_12 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3720 90 0 0 {name=ltrim47 lab=RT0 ladder=1}
C {lab_pin.sym} 3720 150 0 0 {name=ltrim48 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3780 120 0 0 {name=RB0_13 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3780 90 0 0 {name=ltrim49 lab=RT0 ladder=1}
C {lab_pin.sym} 3780 150 0 0 {name=ltrim50 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3840 120 0 0 {name=RB0_14 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3840 90 0 0 {name=ltrim51 lab=RT0 ladder=1}
C {lab_pin.sym} 3840 150 0 0 {name=ltrim52 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3900 120 0 0 {name=RB0_15 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3900 90 0 0 {name=ltrim53 lab=RT0 ladder=1}
C {lab_pin.sym} 3900 150 0 0 {name=ltrim54 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3000 260 0 0 {name=RB0_16 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 230 0 0 {name=ltrim55 lab=RT0 ladder=1}
C {lab_pin.sym} 3000 290 0 0 {name=ltrim56 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3060 260 0 0 {name=RB0_17 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3060 230 0 0 {name=ltrim57 lab=RT0 ladder=1}
C {lab_pin.sym} 3060 290 0 0 {name=ltrim58 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3120 260 0 0 {name=RB0_18 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3120 230 0 0 {name=ltrim59 lab=RT0 ladder=1}
C {lab_pin.sym} 3120 290 0 0 {name=ltrim60 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3180 260 0 0 {name=RB0_19 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3180 230 0 0 {name=ltrim61 lab=RT0 ladder=1}
C {lab_pin.sym} 3180 290 0 0 {name=ltrim62 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3240 260 0 0 {name=RB0_20 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3240 230 0 0 {name=ltrim63 lab=RT0 ladder=1}
C {lab_pin.sym} 3240 290 0 0 {name=ltrim64 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3300 260 0 0 {name=RB0_21 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3300 230 0 0 {name=ltrim65 lab=RT0 ladder=1}
C {lab_pin.sym} 3300 290 0 0 {name=ltrim66 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3360 260 0 0 {name=RB0_22 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3360 230 0 0 {name=ltrim67 lab=RT0 ladder=1}
C {lab_pin.sym} 3360 290 0 0 {name=ltrim68 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3420 260 0 0 {name=RB0_23 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3420 230 0 0 {name=ltrim69 lab=RT0 ladder=1}
C {lab_pin.sym} 3420 290 0 0 {name=ltrim70 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3480 260 0 0 {name=RB0_24 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3480 230 0 0 {name=ltrim71 lab=RT0 ladder=1}
C {lab_pin.sym} 3480 290 0 0 {name=ltrim72 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3540 260 0 0 {name=RB0_25 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3540 230 0 0 {name=ltrim73 lab=RT0 ladder=1}
C {lab_pin.sym} 3540 290 0 0 {name=ltrim74 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3600 260 0 0 {name=RB0_26 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3600 230 0 0 {name=ltrim75 lab=RT0 ladder=1}
C {lab_pin.sym} 3600 290 0 0 {name=ltrim76 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3660 260 0 0 {name=RB0_27 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3660 230 0 0 {name=ltrim77 lab=RT0 ladder=1}
C {lab_pin.sym} 3660 290 0 0 {name=ltrim78 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3720 260 0 0 {name=RB0_28 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3720 230 0 0 {name=ltrim79 lab=RT0 ladder=1}
C {lab_pin.sym} 3720 290 0 0 {name=ltrim80 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3780 260 0 0 {name=RB0_29 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3780 230 0 0 {name=ltrim81 lab=RT0 ladder=1}
C {lab_pin.sym} 3780 290 0 0 {name=ltrim82 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3840 260 0 0 {name=RB0_30 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3840 230 0 0 {name=ltrim83 lab=RT0 ladder=1}
C {lab_pin.sym} 3840 290 0 0 {name=ltrim84 lab=RT1 ladder=1}
C {sg13g2_pr/rppd.sym} 3900 260 0 0 {name=RB0_31 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3900 230 0 0 {name=ltrim85 lab=RT0 ladder=1}
C {lab_pin.sym} 3900 290 0 0 {name=ltrim86 lab=RT1 ladder=1}
T {section of TRIM0: 32 units in parallel} 3960 110 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 120 0 0 {name=MSW0 w=140u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4380 90 0 1 {name=ltrim87 lab=RT0 ladder=1}
C {lab_pin.sym} 4380 150 0 1 {name=ltrim88 lab=RT1 ladder=1}
C {lab_pin.sym} 4380 120 0 1 {name=ltrim89 lab=VSS ladder=1}
C {lab_pin.sym} 4340 120 0 0 {name=ltrim90 lab=TRIMB0 ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 120 0 0 {name=MTPE0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4680 90 0 1 {name=ltrim91 lab=VDD ladder=1}
C {lab_pin.sym} 4680 120 0 1 {name=ltrim92 lab=VDD ladder=1}
C {lab_pin.sym} 4680 150 0 1 {name=ltrim93 lab=TMID0 ladder=1}
C {lab_pin.sym} 4640 120 0 0 {name=ltrim94 lab=ENB ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 120 0 0 {name=MTP0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4880 90 0 1 {name=ltrim95 lab=TMID0 ladder=1}
C {lab_pin.sym} 4880 120 0 1 {name=ltrim96 lab=VDD ladder=1}
C {lab_pin.sym} 4880 150 0 1 {name=ltrim97 lab=TRIMB0 ladder=1}
C {lab_pin.sym} 4840 120 0 0 {name=ltrim98 lab=TRIM0 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 120 0 0 {name=MTN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5080 90 0 1 {name=ltrim99 lab=TRIMB0 ladder=1}
C {lab_pin.sym} 5080 120 0 1 {name=ltrim100 lab=VSS ladder=1}
C {lab_pin.sym} 5080 150 0 1 {name=ltrim101 lab=VSS ladder=1}
C {lab_pin.sym} 5040 120 0 0 {name=ltrim102 lab=TRIM0 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 120 0 0 {name=MTNE0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5280 90 0 1 {name=ltrim103 lab=TRIMB0 ladder=1}
C {lab_pin.sym} 5280 120 0 1 {name=ltrim104 lab=VSS ladder=1}
C {lab_pin.sym} 5280 150 0 1 {name=ltrim105 lab=VSS ladder=1}
C {lab_pin.sym} 5240 120 0 0 {name=ltrim106 lab=ENB ladder=1}
C {sg13g2_pr/rppd.sym} 3000 440 0 0 {name=RB1_0 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 410 0 0 {name=ltrim107 lab=RT1 ladder=1}
C {lab_pin.sym} 3000 470 0 0 {name=ltrim108 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3060 440 0 0 {name=RB1_1 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3060 410 0 0 {name=ltrim109 lab=RT1 ladder=1}
C {lab_pin.sym} 3060 470 0 0 {name=ltrim110 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3120 440 0 0 {name=RB1_2 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3120 410 0 0 {name=ltrim111 lab=RT1 ladder=1}
C {lab_pin.sym} 3120 470 0 0 {name=ltrim112 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3180 440 0 0 {name=RB1_3 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3180 410 0 0 {name=ltrim113 lab=RT1 ladder=1}
C {lab_pin.sym} 3180 470 0 0 {name=ltrim114 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3240 440 0 0 {name=RB1_4 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3240 410 0 0 {name=ltrim115 lab=RT1 ladder=1}
C {lab_pin.sym} 3240 470 0 0 {name=ltrim116 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3300 440 0 0 {name=RB1_5 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3300 410 0 0 {name=ltrim117 lab=RT1 ladder=1}
C {lab_pin.sym} 3300 470 0 0 {name=ltrim118 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3360 440 0 0 {name=RB1_6 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3360 410 0 0 {name=ltrim119 lab=RT1 ladder=1}
C {lab_pin.sym} 3360 470 0 0 {name=ltrim120 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3420 440 0 0 {name=RB1_7 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3420 410 0 0 {name=ltrim121 lab=RT1 ladder=1}
C {lab_pin.sym} 3420 470 0 0 {name=ltrim122 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3480 440 0 0 {name=RB1_8 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3480 410 0 0 {name=ltrim123 lab=RT1 ladder=1}
C {lab_pin.sym} 3480 470 0 0 {name=ltrim124 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3540 440 0 0 {name=RB1_9 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3540 410 0 0 {name=ltrim125 lab=RT1 ladder=1}
C {lab_pin.sym} 3540 470 0 0 {name=ltrim126 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3600 440 0 0 {name=RB1_10 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3600 410 0 0 {name=ltrim127 lab=RT1 ladder=1}
C {lab_pin.sym} 3600 470 0 0 {name=ltrim128 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3660 440 0 0 {name=RB1_11 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3660 410 0 0 {name=ltrim129 lab=RT1 ladder=1}
C {lab_pin.sym} 3660 470 0 0 {name=ltrim130 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3720 440 0 0 {name=RB1_12 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3720 410 0 0 {name=ltrim131 lab=RT1 ladder=1}
C {lab_pin.sym} 3720 470 0 0 {name=ltrim132 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3780 440 0 0 {name=RB1_13 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3780 410 0 0 {name=ltrim133 lab=RT1 ladder=1}
C {lab_pin.sym} 3780 470 0 0 {name=ltrim134 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3840 440 0 0 {name=RB1_14 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3840 410 0 0 {name=ltrim135 lab=RT1 ladder=1}
C {lab_pin.sym} 3840 470 0 0 {name=ltrim136 lab=RT2 ladder=1}
C {sg13g2_pr/rppd.sym} 3900 440 0 0 {name=RB1_15 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3900 410 0 0 {name=ltrim137 lab=RT1 ladder=1}
C {lab_pin.sym} 3900 470 0 0 {name=ltrim138 lab=RT2 ladder=1}
T {section of TRIM1: 16 units in parallel} 3960 430 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 440 0 0 {name=MSW1 w=140u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4380 410 0 1 {name=ltrim139 lab=RT1 ladder=1}
C {lab_pin.sym} 4380 470 0 1 {name=ltrim140 lab=RT2 ladder=1}
C {lab_pin.sym} 4380 440 0 1 {name=ltrim141 lab=VSS ladder=1}
C {lab_pin.sym} 4340 440 0 0 {name=ltrim142 lab=TRIMB1 ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 440 0 0 {name=MTPE1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4680 410 0 1 {name=ltrim143 lab=VDD ladder=1}
C {lab_pin.sym} 4680 440 0 1 {name=ltrim144 lab=VDD ladder=1}
C {lab_pin.sym} 4680 470 0 1 {name=ltrim145 lab=TMID1 ladder=1}
C {lab_pin.sym} 4640 440 0 0 {name=ltrim146 lab=ENB ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 440 0 0 {name=MTP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4880 410 0 1 {name=ltrim147 lab=TMID1 ladder=1}
C {lab_pin.sym} 4880 440 0 1 {name=ltrim148 lab=VDD ladder=1}
C {lab_pin.sym} 4880 470 0 1 {name=ltrim149 lab=TRIMB1 ladder=1}
C {lab_pin.sym} 4840 440 0 0 {name=ltrim150 lab=TRIM1 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 440 0 0 {name=MTN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5080 410 0 1 {name=ltrim151 lab=TRIMB1 ladder=1}
C {lab_pin.sym} 5080 440 0 1 {name=ltrim152 lab=VSS ladder=1}
C {lab_pin.sym} 5080 470 0 1 {name=ltrim153 lab=VSS ladder=1}
C {lab_pin.sym} 5040 440 0 0 {name=ltrim154 lab=TRIM1 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 440 0 0 {name=MTNE1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5280 410 0 1 {name=ltrim155 lab=TRIMB1 ladder=1}
C {lab_pin.sym} 5280 440 0 1 {name=ltrim156 lab=VSS ladder=1}
C {lab_pin.sym} 5280 470 0 1 {name=ltrim157 lab=VSS ladder=1}
C {lab_pin.sym} 5240 440 0 0 {name=ltrim158 lab=ENB ladder=1}
C {sg13g2_pr/rppd.sym} 3000 620 0 0 {name=RB2_0 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 590 0 0 {name=ltrim159 lab=RT2 ladder=1}
C {lab_pin.sym} 3000 650 0 0 {name=ltrim160 lab=RT3 ladder=1}
C {sg13g2_pr/rppd.sym} 3060 620 0 0 {name=RB2_1 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3060 590 0 0 {name=ltrim161 lab=RT2 ladder=1}
C {lab_pin.sym} 3060 650 0 0 {name=ltrim162 lab=RT3 ladder=1}
C {sg13g2_pr/rppd.sym} 3120 620 0 0 {name=RB2_2 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3120 590 0 0 {name=ltrim163 lab=RT2 ladder=1}
C {lab_pin.sym} 3120 650 0 0 {name=ltrim164 lab=RT3 ladder=1}
C {sg13g2_pr/rppd.sym} 3180 620 0 0 {name=RB2_3 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3180 590 0 0 {name=ltrim165 lab=RT2 ladder=1}
C {lab_pin.sym} 3180 650 0 0 {name=ltrim166 lab=RT3 ladder=1}
C {sg13g2_pr/rppd.sym} 3240 620 0 0 {name=RB2_4 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3240 590 0 0 {name=ltrim167 lab=RT2 ladder=1}
C {lab_pin.sym} 3240 650 0 0 {name=ltrim168 lab=RT3 ladder=1}
C {sg13g2_pr/rppd.sym} 3300 620 0 0 {name=RB2_5 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3300 590 0 0 {name=ltrim169 lab=RT2 ladder=1}
C {lab_pin.sym} 3300 650 0 0 {name=ltrim170 lab=RT3 ladder=1}
C {sg13g2_pr/rppd.sym} 3360 620 0 0 {name=RB2_6 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3360 590 0 0 {name=ltrim171 lab=RT2 ladder=1}
C {lab_pin.sym} 3360 650 0 0 {name=ltrim172 lab=RT3 ladder=1}
C {sg13g2_pr/rppd.sym} 3420 620 0 0 {name=RB2_7 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3420 590 0 0 {name=ltrim173 lab=RT2 ladder=1}
C {lab_pin.sym} 3420 650 0 0 {name=ltrim174 lab=RT3 ladder=1}
T {section of TRIM2: 8 units in parallel} 3960 610 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 620 0 0 {name=MSW2 w=140u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4380 590 0 1 {name=ltrim175 lab=RT2 ladder=1}
C {lab_pin.sym} 4380 650 0 1 {name=ltrim176 lab=RT3 ladder=1}
C {lab_pin.sym} 4380 620 0 1 {name=ltrim177 lab=VSS ladder=1}
C {lab_pin.sym} 4340 620 0 0 {name=ltrim178 lab=TRIMB2 ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 620 0 0 {name=MTPE2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4680 590 0 1 {name=ltrim179 lab=VDD ladder=1}
C {lab_pin.sym} 4680 620 0 1 {name=ltrim180 lab=VDD ladder=1}
C {lab_pin.sym} 4680 650 0 1 {name=ltrim181 lab=TMID2 ladder=1}
C {lab_pin.sym} 4640 620 0 0 {name=ltrim182 lab=ENB ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 620 0 0 {name=MTP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4880 590 0 1 {name=ltrim183 lab=TMID2 ladder=1}
C {lab_pin.sym} 4880 620 0 1 {name=ltrim184 lab=VDD ladder=1}
C {lab_pin.sym} 4880 650 0 1 {name=ltrim185 lab=TRIMB2 ladder=1}
C {lab_pin.sym} 4840 620 0 0 {name=ltrim186 lab=TRIM2 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 620 0 0 {name=MTN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5080 590 0 1 {name=ltrim187 lab=TRIMB2 ladder=1}
C {lab_pin.sym} 5080 620 0 1 {name=ltrim188 lab=VSS ladder=1}
C {lab_pin.sym} 5080 650 0 1 {name=ltrim189 lab=VSS ladder=1}
C {lab_pin.sym} 5040 620 0 0 {name=ltrim190 lab=TRIM2 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 620 0 0 {name=MTNE2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5280 590 0 1 {name=ltrim191 lab=TRIMB2 ladder=1}
C {lab_pin.sym} 5280 620 0 1 {name=ltrim192 lab=VSS ladder=1}
C {lab_pin.sym} 5280 650 0 1 {name=ltrim193 lab=VSS ladder=1}
C {lab_pin.sym} 5240 620 0 0 {name=ltrim194 lab=ENB ladder=1}
C {sg13g2_pr/rppd.sym} 3000 800 0 0 {name=RB3_0 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 770 0 0 {name=ltrim195 lab=RT3 ladder=1}
C {lab_pin.sym} 3000 830 0 0 {name=ltrim196 lab=RT4 ladder=1}
C {sg13g2_pr/rppd.sym} 3060 800 0 0 {name=RB3_1 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3060 770 0 0 {name=ltrim197 lab=RT3 ladder=1}
C {lab_pin.sym} 3060 830 0 0 {name=ltrim198 lab=RT4 ladder=1}
C {sg13g2_pr/rppd.sym} 3120 800 0 0 {name=RB3_2 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3120 770 0 0 {name=ltrim199 lab=RT3 ladder=1}
C {lab_pin.sym} 3120 830 0 0 {name=ltrim200 lab=RT4 ladder=1}
C {sg13g2_pr/rppd.sym} 3180 800 0 0 {name=RB3_3 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3180 770 0 0 {name=ltrim201 lab=RT3 ladder=1}
C {lab_pin.sym} 3180 830 0 0 {name=ltrim202 lab=RT4 ladder=1}
T {section of TRIM3: 4 units in parallel} 3960 790 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 800 0 0 {name=MSW3 w=140u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4380 770 0 1 {name=ltrim203 lab=RT3 ladder=1}
C {lab_pin.sym} 4380 830 0 1 {name=ltrim204 lab=RT4 ladder=1}
C {lab_pin.sym} 4380 800 0 1 {name=ltrim205 lab=VSS ladder=1}
C {lab_pin.sym} 4340 800 0 0 {name=ltrim206 lab=TRIMB3 ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 800 0 0 {name=MTPE3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4680 770 0 1 {name=ltrim207 lab=VDD ladder=1}
C {lab_pin.sym} 4680 800 0 1 {name=ltrim208 lab=VDD ladder=1}
C {lab_pin.sym} 4680 830 0 1 {name=ltrim209 lab=TMID3 ladder=1}
C {lab_pin.sym} 4640 800 0 0 {name=ltrim210 lab=ENB ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 800 0 0 {name=MTP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4880 770 0 1 {name=ltrim211 lab=TMID3 ladder=1}
C {lab_pin.sym} 4880 800 0 1 {name=ltrim212 lab=VDD ladder=1}
C {lab_pin.sym} 4880 830 0 1 {name=ltrim213 lab=TRIMB3 ladder=1}
C {lab_pin.sym} 4840 800 0 0 {name=ltrim214 lab=TRIM3 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 800 0 0 {name=MTN3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5080 770 0 1 {name=ltrim215 lab=TRIMB3 ladder=1}
C {lab_pin.sym} 5080 800 0 1 {name=ltrim216 lab=VSS ladder=1}
C {lab_pin.sym} 5080 830 0 1 {name=ltrim217 lab=VSS ladder=1}
C {lab_pin.sym} 5040 800 0 0 {name=ltrim218 lab=TRIM3 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 800 0 0 {name=MTNE3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5280 770 0 1 {name=ltrim219 lab=TRIMB3 ladder=1}
C {lab_pin.sym} 5280 800 0 1 {name=ltrim220 lab=VSS ladder=1}
C {lab_pin.sym} 5280 830 0 1 {name=ltrim221 lab=VSS ladder=1}
C {lab_pin.sym} 5240 800 0 0 {name=ltrim222 lab=ENB ladder=1}
C {sg13g2_pr/rppd.sym} 3000 980 0 0 {name=RB4_0 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 950 0 0 {name=ltrim223 lab=RT4 ladder=1}
C {lab_pin.sym} 3000 1010 0 0 {name=ltrim224 lab=RT5 ladder=1}
C {sg13g2_pr/rppd.sym} 3060 980 0 0 {name=RB4_1 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3060 950 0 0 {name=ltrim225 lab=RT4 ladder=1}
C {lab_pin.sym} 3060 1010 0 0 {name=ltrim226 lab=RT5 ladder=1}
T {section of TRIM4: 2 units in parallel} 3960 970 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 980 0 0 {name=MSW4 w=140u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4380 950 0 1 {name=ltrim227 lab=RT4 ladder=1}
C {lab_pin.sym} 4380 1010 0 1 {name=ltrim228 lab=RT5 ladder=1}
C {lab_pin.sym} 4380 980 0 1 {name=ltrim229 lab=VSS ladder=1}
C {lab_pin.sym} 4340 980 0 0 {name=ltrim230 lab=TRIMB4 ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 980 0 0 {name=MTPE4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4680 950 0 1 {name=ltrim231 lab=VDD ladder=1}
C {lab_pin.sym} 4680 980 0 1 {name=ltrim232 lab=VDD ladder=1}
C {lab_pin.sym} 4680 1010 0 1 {name=ltrim233 lab=TMID4 ladder=1}
C {lab_pin.sym} 4640 980 0 0 {name=ltrim234 lab=ENB ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 980 0 0 {name=MTP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4880 950 0 1 {name=ltrim235 lab=TMID4 ladder=1}
C {lab_pin.sym} 4880 980 0 1 {name=ltrim236 lab=VDD ladder=1}
C {lab_pin.sym} 4880 1010 0 1 {name=ltrim237 lab=TRIMB4 ladder=1}
C {lab_pin.sym} 4840 980 0 0 {name=ltrim238 lab=TRIM4 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 980 0 0 {name=MTN4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5080 950 0 1 {name=ltrim239 lab=TRIMB4 ladder=1}
C {lab_pin.sym} 5080 980 0 1 {name=ltrim240 lab=VSS ladder=1}
C {lab_pin.sym} 5080 1010 0 1 {name=ltrim241 lab=VSS ladder=1}
C {lab_pin.sym} 5040 980 0 0 {name=ltrim242 lab=TRIM4 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 980 0 0 {name=MTNE4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5280 950 0 1 {name=ltrim243 lab=TRIMB4 ladder=1}
C {lab_pin.sym} 5280 980 0 1 {name=ltrim244 lab=VSS ladder=1}
C {lab_pin.sym} 5280 1010 0 1 {name=ltrim245 lab=VSS ladder=1}
C {lab_pin.sym} 5240 980 0 0 {name=ltrim246 lab=ENB ladder=1}
C {sg13g2_pr/rppd.sym} 3000 1160 0 0 {name=RB5 w=1u l=8.365u model=rppd body=VSS spiceprefix=X b=0 m=1 ladder=1}
C {lab_pin.sym} 3000 1130 0 0 {name=ltrim247 lab=RT5 ladder=1}
C {lab_pin.sym} 3000 1190 0 0 {name=ltrim248 lab=VSS ladder=1}
T {section of TRIM5: one unit} 3960 1150 0 0 0.2 0.2 {ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 1160 0 0 {name=MSW5 w=140u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4380 1130 0 1 {name=ltrim249 lab=RT5 ladder=1}
C {lab_pin.sym} 4380 1190 0 1 {name=ltrim250 lab=VSS ladder=1}
C {lab_pin.sym} 4380 1160 0 1 {name=ltrim251 lab=VSS ladder=1}
C {lab_pin.sym} 4340 1160 0 0 {name=ltrim252 lab=TRIMB5 ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 1160 0 0 {name=MTPE5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4680 1130 0 1 {name=ltrim253 lab=VDD ladder=1}
C {lab_pin.sym} 4680 1160 0 1 {name=ltrim254 lab=VDD ladder=1}
C {lab_pin.sym} 4680 1190 0 1 {name=ltrim255 lab=TMID5 ladder=1}
C {lab_pin.sym} 4640 1160 0 0 {name=ltrim256 lab=ENB ladder=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 1160 0 0 {name=MTP5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ladder=1}
C {lab_pin.sym} 4880 1130 0 1 {name=ltrim257 lab=TMID5 ladder=1}
C {lab_pin.sym} 4880 1160 0 1 {name=ltrim258 lab=VDD ladder=1}
C {lab_pin.sym} 4880 1190 0 1 {name=ltrim259 lab=TRIMB5 ladder=1}
C {lab_pin.sym} 4840 1160 0 0 {name=ltrim260 lab=TRIM5 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 1160 0 0 {name=MTN5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5080 1130 0 1 {name=ltrim261 lab=TRIMB5 ladder=1}
C {lab_pin.sym} 5080 1160 0 1 {name=ltrim262 lab=VSS ladder=1}
C {lab_pin.sym} 5080 1190 0 1 {name=ltrim263 lab=VSS ladder=1}
C {lab_pin.sym} 5040 1160 0 0 {name=ltrim264 lab=TRIM5 ladder=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5260 1160 0 0 {name=MTNE5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ladder=1}
C {lab_pin.sym} 5280 1130 0 1 {name=ltrim265 lab=TRIMB5 ladder=1}
C {lab_pin.sym} 5280 1160 0 1 {name=ltrim266 lab=VSS ladder=1}
C {lab_pin.sym} 5280 1190 0 1 {name=ltrim267 lab=VSS ladder=1}
C {lab_pin.sym} 5240 1160 0 0 {name=ltrim268 lab=ENB ladder=1}
T {trim switch: on when its TRIM bit is low, sized at ss, 1.08 V,
-40 and 105 C so that the two closed at code 27 add
under 0.2% of R; gate NORs are minimum} 4360 -720 0 0 0.2 0.2 {ladder=1}
T {Each gate is a NOR of TRIM and ENB, so that every switch is off
with EN low. A closed switch's gate leaks about 55 nA at ff, 105 C,
and the power-down current would otherwise depend on the code.} 4810 -720 0 0 0.2 0.2 {ladder=1}
T {trim ladder typed out by xschem/trim_ladder.py} 3000 -720 0 0 0.3 0.3 {ladder=1}
