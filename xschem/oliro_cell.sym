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
B 5 97.5 -2.5 102.5 2.5 {name=VRING dir=inout}
L 4 80 0 100 0 {}
T {VRING} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SECP dir=in}
L 4 -100 40 -80 40 {}
T {SECP} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SECN dir=in}
L 4 -100 60 -80 60 {}
T {SECN} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PD dir=in}
L 4 -100 80 -80 80 {}
T {PD} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SB dir=in}
L 4 -100 100 -80 100 {}
T {SB} -75 94 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=OUTP dir=out}
L 4 80 40 100 40 {}
T {OUTP} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=OUTN dir=out}
L 4 80 60 100 60 {}
T {OUTN} 75 54 0 1 0.15 0.15 {}
