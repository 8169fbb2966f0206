v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -112 0 0 0.2 0.2 {}
P 4 5 130 -100 -130 -100 -130 100 130 100 130 -100 {}
B 5 147.5 -92.5 152.5 -87.5 {name=VDD dir=inout}
L 7 130 -90 150 -90 {}
T {VDD} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=VSS dir=inout}
L 7 130 -70 150 -70 {}
T {VSS} 125 -74 0 1 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=EN dir=in}
L 4 -150 -90 -130 -90 {}
T {EN} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=PBIAS dir=in}
L 4 -150 -70 -130 -70 {}
T {PBIAS} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=ISRC0 dir=out}
L 4 130 -50 150 -50 {}
T {ISRC0} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=ISRC1 dir=out}
L 4 130 -30 150 -30 {}
T {ISRC1} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ISRC2 dir=out}
L 4 130 -10 150 -10 {}
T {ISRC2} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ISRC3 dir=out}
L 4 130 10 150 10 {}
T {ISRC3} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ISNK0 dir=out}
L 4 130 30 150 30 {}
T {ISNK0} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=ISNK1 dir=out}
L 4 130 50 150 50 {}
T {ISNK1} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=ISNK2 dir=out}
L 4 130 70 150 70 {}
T {ISNK2} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=ITAIL dir=out}
L 4 130 90 150 90 {}
T {ITAIL} 125 86 0 1 0.2 0.2 {}
