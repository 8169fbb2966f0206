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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror unit, feeds M1; long for output resistance} 240 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=NBIAS}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=PBIAS}
C {lab_pin.sym} 220 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode on the M2 branch, equal to MP1} 540 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -270 0 1 {name=l5 lab=PBIAS}
C {lab_pin.sym} 480 -300 0 0 {name=l6 lab=PBIAS}
C {lab_pin.sym} 520 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 520 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit, gm/ID near 9 at 10 uA} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2A l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one of four units of M1, K = 4} 540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=PBIAS}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=SRC}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2B l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one of four units of M1, K = 4} 740 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=PBIAS}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 720 30 0 1 {name=l19 lab=SRC}
C {lab_pin.sym} 720 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2C l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one of four units of M1, K = 4} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=PBIAS}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=SRC}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M2D l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one of four units of M1, K = 4} 1140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l25 lab=PBIAS}
C {lab_pin.sym} 1080 0 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 1120 30 0 1 {name=l27 lab=SRC}
C {lab_pin.sym} 1120 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=R1 w=1u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment of R, four in series set gm1 R = 1} 530 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 270 0 1 {name=l29 lab=SRC}
C {lab_pin.sym} 500 330 0 1 {name=l30 lab=R1}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=R2 w=1u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment of R, four in series set gm1 R = 1} 730 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 270 0 1 {name=l31 lab=R1}
C {lab_pin.sym} 700 330 0 1 {name=l32 lab=R2}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R3 w=1u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment of R, four in series set gm1 R = 1} 930 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 1 {name=l33 lab=R2}
C {lab_pin.sym} 900 330 0 1 {name=l34 lab=R3}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=R4 w=1u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment of R, four in series set gm1 R = 1} 1130 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 270 0 1 {name=l35 lab=R3}
C {lab_pin.sym} 1100 330 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EN low: PBIAS to VDD} 240 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -570 0 1 {name=l37 lab=PBIAS}
C {lab_pin.sym} 180 -600 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 220 -630 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 220 -600 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN low: NBIAS to VSS} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 1 {name=l41 lab=NBIAS}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 220 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, minimum} 540 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -570 0 1 {name=l45 lab=ENB}
C {lab_pin.sym} 480 -600 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 520 -630 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 520 -600 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter, minimum} 740 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -630 0 1 {name=l49 lab=ENB}
C {lab_pin.sym} 680 -600 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 720 -570 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 720 -600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -300 0 0 {name=CP1 model=cparasitic C=20f spiceprefix=X}
T {PBIAS wire to the start-up and bank} 1030 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -330 0 1 {name=l53 lab=PBIAS}
C {lab_pin.sym} 1000 -270 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
T {NBIAS wire to the start-up} 1230 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -330 0 1 {name=l55 lab=NBIAS}
C {lab_pin.sym} 1200 -270 0 1 {name=l56 lab=VSS}
