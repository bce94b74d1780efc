v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSTO dir=inout}
T {VSTO} -55 -5 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 15 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VPSC dir=inout}
T {VPSC} -55 35 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=DET1 dir=in}
T {DET1} -55 55 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=DET2 dir=in}
T {DET2} -55 75 0 0 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=VCTL dir=out}
T {VCTL} 55 95 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=VLOAD dir=out}
T {VLOAD} 55 115 0 1 0.15 0.15 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=HALT dir=out}
T {HALT} 55 135 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 165 0 0 0.2 0.2 {}
