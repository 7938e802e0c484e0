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
L 4 80 -120 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 -100 180 -80 180 {}
L 4 80 -100 100 -100 {}
L 4 80 0 100 0 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INM dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=PD dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=HYS0 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=HYS1 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=READY dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=IBIAS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} -40 210 0 0 0.2 0.2 {}
T {VDD} -75 -106 0 0 0.2 0.2 {}
T {VSS} -75 -66 0 0 0.2 0.2 {}
T {INP} -75 -26 0 0 0.2 0.2 {}
T {INM} -75 14 0 0 0.2 0.2 {}
T {PD} -75 54 0 0 0.2 0.2 {}
T {HYS0} -75 94 0 0 0.2 0.2 {}
T {HYS1} -75 134 0 0 0.2 0.2 {}
T {READY} -75 174 0 0 0.2 0.2 {}
T {IBIAS} 75 -106 0 1 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
