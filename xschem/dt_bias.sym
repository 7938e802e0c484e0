v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VREF dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=IBIAS dir=out}
B 5 117.5 37.5 122.5 42.5 {name=READY dir=out}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} 5 58 0 0 0.2 0.2 {}
T {VREF} -95 -50 0 0 0.2 0.2 {}
T {PD} -95 30 0 0 0.2 0.2 {}
T {IBIAS} 95 -50 0 1 0.2 0.2 {}
T {READY} 95 30 0 1 0.2 0.2 {}
