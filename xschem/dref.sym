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
L 4 60 -60 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSTO dir=inout}
T {VSTO} -55 -45 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
T {VSS} -55 -25 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=N4 dir=in}
T {N4} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=N5 dir=in}
T {N5} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=N6 dir=in}
T {N6} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=C dir=out}
T {C} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=S dir=out}
T {S} -55 75 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=PM dir=out}
T {PM} -55 95 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=K dir=out}
T {K} -55 115 0 0 0.15 0.15 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
T {@name} -50 165 0 0 0.2 0.2 {}
T {shared sense/reference pair and bias} -50 185 0 0 0.12 0.12 {}
