v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSTO dir=inout}
T {VSTO} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
T {VSS} -55 -25 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=STRAP dir=in}
T {STRAP} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=N4 dir=out}
T {N4} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=N5 dir=out}
T {N5} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=N6 dir=out}
T {N6} -55 55 0 0 0.15 0.15 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
T {@name} -50 105 0 0 0.2 0.2 {}
T {divider taps N4 N5 N6 at 4,3,2 of 8 (or 6) elements} -50 125 0 0 0.12 0.12 {}
