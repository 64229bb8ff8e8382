v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
T {@symname} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 -60 0 0 0.25 0.25 {}
B 5 97.5 -2.5 102.5 2.5 {name=VRING dir=inout}
L 4 80 0 100 0 {}
T {VRING} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PD dir=in}
L 4 -100 0 -80 0 {}
T {PD} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SB dir=in}
L 4 -100 20 -80 20 {}
T {SB} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=HOLD dir=in}
L 4 -100 40 -80 40 {}
T {HOLD} -75 34 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=P1 dir=out}
L 4 80 40 100 40 {}
T {P1} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=N1 dir=out}
L 4 80 60 100 60 {}
T {N1} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=P2 dir=out}
L 4 80 80 100 80 {}
T {P2} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=N2 dir=out}
L 4 80 100 100 100 {}
T {N2} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=P3 dir=out}
L 4 80 120 100 120 {}
T {P3} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=N3 dir=out}
L 4 80 140 100 140 {}
T {N3} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=P4 dir=out}
L 4 80 160 100 160 {}
T {P4} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=N4 dir=out}
L 4 80 180 100 180 {}
T {N4} 75 174 0 1 0.15 0.15 {}
