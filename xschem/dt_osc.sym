v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 80 -100 100 -100 {}
L 4 80 0 100 0 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=INM dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=PD dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=READY dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=IBIAS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=in}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} -40 130 0 0 0.2 0.2 {}
T {VDD} -75 -106 0 0 0.2 0.2 {}
T {VSS} -75 -66 0 0 0.2 0.2 {}
T {CS} -75 -26 0 0 0.2 0.2 {}
T {INM} -75 14 0 0 0.2 0.2 {}
T {PD} -75 54 0 0 0.2 0.2 {}
T {READY} -75 94 0 0 0.2 0.2 {}
T {IBIAS} 75 -106 0 1 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
