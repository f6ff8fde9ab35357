v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=ENB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RSTB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -55 0 0 0.25 0.25 {}
T {@name} -30 35 0 0 0.25 0.25 {}
T {D} -55 -47 0 0 0.15 0.15 {}
T {EN} -55 -27 0 0 0.15 0.15 {}
T {ENB} -55 -7 0 0 0.15 0.15 {}
T {RSTB} -55 13 0 0 0.15 0.15 {}
T {Q} 45 -47 0 0 0.15 0.15 {}
