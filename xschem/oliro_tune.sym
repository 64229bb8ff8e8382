v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
T {@symname} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 -60 0 0 0.25 0.25 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDA dir=inout}
L 4 80 0 100 0 {}
T {VDDA} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VRING dir=inout}
L 4 80 20 100 20 {}
T {VRING} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 34 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
L 4 -100 0 -80 0 {}
T {EN} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RANGE dir=in}
L 4 -100 20 -80 20 {}
T {RANGE} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VTUNE dir=in}
L 4 -100 40 -80 40 {}
T {VTUNE} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=NBIAS dir=in}
L 4 -100 60 -80 60 {}
T {NBIAS} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=HOLD dir=in}
L 4 -100 80 -80 80 {}
T {HOLD} -75 74 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=PD dir=out}
L 4 80 60 100 60 {}
T {PD} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=SB dir=out}
L 4 80 80 100 80 {}
T {SB} 75 74 0 1 0.15 0.15 {}
