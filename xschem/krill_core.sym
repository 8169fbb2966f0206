v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=VDD dir=inout}
L 7 130 -60 150 -60 {}
T {VDD} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=VSS dir=inout}
L 7 130 -40 150 -40 {}
T {VSS} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=EN dir=in}
L 4 -150 -60 -130 -60 {}
T {EN} -125 -64 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=PBIAS dir=inout}
L 7 130 -20 150 -20 {}
T {PBIAS} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=NBIAS dir=inout}
L 7 130 0 150 0 {}
T {NBIAS} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=TRIM0 dir=in}
L 4 -150 -40 -130 -40 {}
T {TRIM0} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=TRIM1 dir=in}
L 4 -150 -20 -130 -20 {}
T {TRIM1} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=TRIM2 dir=in}
L 4 -150 0 -130 0 {}
T {TRIM2} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=TRIM3 dir=in}
L 4 -150 20 -130 20 {}
T {TRIM3} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=TRIM4 dir=in}
L 4 -150 40 -130 40 {}
T {TRIM4} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=TRIM5 dir=in}
L 4 -150 60 -130 60 {}
T {TRIM5} -125 56 0 0 0.2 0.2 {}
