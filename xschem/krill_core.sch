v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=EN}
C {iopin.sym} 0 -480 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=NBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 1 {name=MP1 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -630 580 -650 {}
C {lab_pin.sym} 580 -650 0 0 {name=l1 lab=VDD}
N 580 -600 580 -630 {}
T {mirror unit, feeds M1; 16 fingers of 10u/2u
give a low VSG for the M2 branch's headroom
on a 320 um2 gate, since the bank's copies
load PBIAS and set the settling; wide
fingers raise the PMOS threshold} 290 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 1 {name=MPC1 l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -440 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 620 -440 0 1 {name=l3 lab=VCP}
T {cascode on MP1, holds its VSD against the
supply; 32 fingers of 4u/1u keep it in weak
inversion, and the low VSG under VCP leaves MP1
its VSD at -40 C with the wider MPD} 290 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 1 {name=M1 l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -170 580 -150 {}
C {lab_pin.sym} 580 -150 0 0 {name=l4 lab=VSS}
N 580 -200 580 -170 {}
T {unit, gm/ID 9 at 10 uA; 143 um2, twice the
area for 1% current sigma, because the core
pair sets half the client UGF's mismatch} 290 -240 0 0 0.2 0.2 {}
N 580 -570 580 -470 {}
C {lab_pin.sym} 580 -520 0 0 {name=l5 lab=DP1}
N 580 -410 580 -260 {}
N 580 -260 580 -230 {}
C {lab_pin.sym} 580 -320 0 0 {name=l6 lab=NBIAS}
N 580 -260 620 -260 {}
N 620 -260 620 -200 {}
N 620 -200 620 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MP2 l=2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -630 720 -650 {}
C {lab_pin.sym} 720 -650 0 1 {name=l7 lab=VDD}
N 720 -600 720 -630 {}
T {mirror diode on the M2 branch, equal to MP1} 780 -650 0 0 0.2 0.2 {}
N 620 -600 680 -600 {}
N 720 -570 720 -540 {}
N 720 -540 650 -540 {}
N 650 -540 650 -600 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -390 0 0 {name=MC2 l=1u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 680 -390 0 0 {name=l9 lab=VCN}
T {cascode on M2, weak inversion for the least VDSAT
and VGS; 10 um fingers keep every N+ area within
15 um of a substrate tie, and 40 of them lower VGS
so that D2 keeps M2 saturated at -40 C with the
flatter VCN of MNB} 780 -470 0 0 0.2 0.2 {}
N 720 -540 720 -420 {}
C {lab_pin.sym} 720 -480 0 1 {name=l10 lab=PBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M2A l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -200 0 1 {name=l11 lab=VSS}
T {one of four units of M1, K = 4} 740 -262 0 0 0.2 0.2 {}
N 720 -230 720 -280 {}
N 720 -170 720 -140 {}
N 680 -200 680 -120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=M2B l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 1 {name=l12 lab=VSS}
T {one of four units of M1, K = 4} 1000 -262 0 0 0.2 0.2 {}
N 980 -230 980 -280 {}
N 980 -170 980 -140 {}
N 940 -200 940 -120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -200 0 0 {name=M2C l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -200 0 1 {name=l13 lab=VSS}
T {one of four units of M1, K = 4} 1260 -262 0 0 0.2 0.2 {}
N 1240 -230 1240 -280 {}
N 1240 -170 1240 -140 {}
N 1200 -200 1200 -120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=M2D l=10u w=14.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -200 0 1 {name=l14 lab=VSS}
T {one of four units of M1, K = 4} 1520 -262 0 0 0.2 0.2 {}
N 1500 -230 1500 -280 {}
N 1500 -170 1500 -140 {}
N 1460 -200 1460 -120 {}
N 720 -360 720 -280 {}
N 720 -280 1500 -280 {}
C {lab_pin.sym} 1360 -280 0 1 {name=l15 lab=D2}
N 620 -120 1460 -120 {}
N 720 -140 1500 -140 {}
N 1100 -140 1100 -60 {}
C {lab_pin.sym} 1300 -140 0 1 {name=l16 lab=SRC}
C {sg13g2_pr/rppd.sym} 1100 -30 0 0 {name=R1 w=1u l=8.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment of R; four in series set the 10 uA
branch current at tt, 27 C with M2 body effect
in the loop, so gm1 R sits below 1} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 80 0 0 {name=R2 w=1u l=8.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment of R; four in series set the 10 uA
branch current at tt, 27 C with M2 body effect
in the loop, so gm1 R sits below 1} 1240 40 0 0 0.2 0.2 {}
N 1100 0 1100 50 {}
C {lab_pin.sym} 1100 25 0 1 {name=l17 lab=R1}
C {sg13g2_pr/rppd.sym} 1100 190 0 0 {name=R3 w=1u l=8.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment of R; four in series set the 10 uA
branch current at tt, 27 C with M2 body effect
in the loop, so gm1 R sits below 1} 1240 150 0 0 0.2 0.2 {}
N 1100 110 1100 160 {}
C {lab_pin.sym} 1100 135 0 1 {name=l18 lab=R2}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=R4 w=1u l=8.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment of R; four in series set the 10 uA
branch current at tt, 27 C with M2 body effect
in the loop, so gm1 R sits below 1} 1240 260 0 0 0.2 0.2 {}
N 1100 220 1100 270 {}
C {lab_pin.sym} 1100 245 0 1 {name=l19 lab=R3}
N 1100 330 1100 350 {}
C {lab_pin.sym} 1100 350 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -600 0 0 {name=MPB l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1770 -630 1770 -650 {}
C {lab_pin.sym} 1770 -650 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1730 -600 0 0 {name=l22 lab=PBIAS}
N 1770 -600 1770 -630 {}
T {two fingers of the mirror unit, I/8 for the
VCN diode; no cascode, because VCN only sets
MC2's gate and a 2% move of I/8 shifts D2 by
about 1 mV} 1850 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -200 0 0 {name=MNB l=2.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -200 0 1 {name=l23 lab=VSS}
N 1770 -170 1770 -150 {}
C {lab_pin.sym} 1770 -150 0 1 {name=l24 lab=SRC}
T {VCN diode on SRC, so VCN tracks I R; held
near moderate inversion so that its VGS rises
less when hot and MC2 keeps its VDS at ss, low
R, 1.08 V, 105 C} 1810 -140 0 0 0.2 0.2 {}
N 1770 -570 1770 -230 {}
C {lab_pin.sym} 1770 -480 0 1 {name=l25 lab=VCN}
N 1770 -300 1710 -300 {}
N 1710 -300 1710 -200 {}
N 1710 -200 1730 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -330 0 0 {name=MCS l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 -330 0 1 {name=l26 lab=VSS}
T {start-up path: NBIAS injection lifts
VCN, off once VCN sits above NBIAS; wide, so
that MC2 conducts and PBIAS slews while the
injector runs} 2250 -400 0 0 0.2 0.2 {}
N 2170 -360 2170 -380 {}
N 2170 -380 2110 -380 {}
N 2110 -380 2110 -330 {}
N 2110 -330 2130 -330 {}
C {lab_pin.sym} 2170 -380 0 1 {name=l27 lab=NBIAS}
N 2170 -300 2170 -260 {}
N 2170 -260 1770 -260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -600 0 0 {name=MPD l=0.25u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2570 -630 2570 -650 {}
C {lab_pin.sym} 2570 -650 0 1 {name=l28 lab=VDD}
N 2570 -600 2570 -630 {}
T {VCP diode: its VSG sets VSD(MP1) + VSG(MPC1);
0.7 um wide so that VCP stays above MNP's VDSAT
at ss, low R, 105 C, and short so that MP1 keeps
its VSD at -40 C} 2650 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -200 0 0 {name=MNP l=7.1u w=5.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2570 -170 2570 -150 {}
C {lab_pin.sym} 2570 -150 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2530 -200 0 0 {name=l30 lab=NBIAS}
N 2570 -200 2570 -170 {}
T {VCP sink at about I/2 on NBIAS; long so that
its current follows M1's over temperature, and
scaled with M1's unit, because the lv NMOS
threshold falls with length} 2610 -260 0 0 0.2 0.2 {}
N 2570 -570 2570 -230 {}
C {lab_pin.sym} 2570 -400 0 1 {name=l31 lab=VCP}
N 2570 -520 2510 -520 {}
N 2510 -520 2510 -600 {}
N 2510 -600 2530 -600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 420 620 400 {}
C {lab_pin.sym} 620 400 0 1 {name=l32 lab=VDD}
N 620 450 620 420 {}
T {enable inverter, minimum} 680 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 580 620 600 {}
C {lab_pin.sym} 620 600 0 1 {name=l33 lab=VSS}
N 620 550 620 580 {}
T {enable inverter, minimum} 680 600 0 0 0.2 0.2 {}
N 620 480 620 520 {}
N 580 450 560 450 {}
N 560 450 560 550 {}
N 560 550 580 550 {}
N 560 500 520 500 {}
C {lab_pin.sym} 520 500 0 0 {name=l34 lab=EN}
N 620 500 760 500 {}
N 760 500 760 580 {}
N 760 580 780 580 {}
N 760 500 1020 500 {}
N 1020 500 1020 580 {}
N 1020 580 1040 580 {}
C {lab_pin.sym} 700 500 0 1 {name=l35 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 580 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 550 820 530 {}
C {lab_pin.sym} 820 530 0 1 {name=l36 lab=NBIAS}
N 820 610 820 630 {}
C {lab_pin.sym} 820 630 0 1 {name=l37 lab=VSS}
N 820 580 820 610 {}
T {EN low: NBIAS to VSS} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 580 0 0 {name=MNDC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 550 1080 530 {}
C {lab_pin.sym} 1080 530 0 1 {name=l38 lab=VCN}
N 1080 610 1080 630 {}
C {lab_pin.sym} 1080 630 0 1 {name=l39 lab=VSS}
N 1080 580 1080 610 {}
T {EN low: VCN to VSS} 1100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 550 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 580 1420 600 {}
C {lab_pin.sym} 1420 600 0 1 {name=l40 lab=PBIAS}
N 1420 520 1420 500 {}
C {lab_pin.sym} 1420 500 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 550 0 0 {name=l42 lab=EN}
N 1420 550 1420 520 {}
T {EN low: PBIAS to VDD} 1440 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 550 0 0 {name=MPUC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1680 580 1680 600 {}
C {lab_pin.sym} 1680 600 0 1 {name=l43 lab=VCP}
N 1680 520 1680 500 {}
C {lab_pin.sym} 1680 500 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1640 550 0 0 {name=l45 lab=EN}
N 1680 550 1680 520 {}
T {EN low: VCP to VDD} 1700 610 0 0 0.2 0.2 {}
