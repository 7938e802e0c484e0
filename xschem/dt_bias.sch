v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -1160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -1120 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} -300 -1080 0 0 {name=p4 lab=PD}
C {devices/opin.sym} -300 -1040 0 0 {name=p5 lab=IBIAS}
C {devices/opin.sym} -300 -1000 0 0 {name=p6 lab=READY}
T {pfet mirror, unit W/L 0.55/2 at 5 nA} 0 -1330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=Mmirror1
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l2 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l4 sig_type=std_logic lab=MIRROR}
T {diode unit: 40 nA in 8} -40 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -1200 0 0 {name=Mmirror2
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -1230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -1170 0 1 {name=l6 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 300 -1200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -1200 0 0 {name=l8 sig_type=std_logic lab=MIRROR}
T {diode unit} 240 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1200 0 0 {name=Mmirror3
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -1230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -1170 0 1 {name=l10 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 580 -1200 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -1200 0 0 {name=l12 sig_type=std_logic lab=MIRROR}
T {diode unit} 520 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1200 0 0 {name=Mmirror4
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -1230 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -1170 0 1 {name=l14 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 860 -1200 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -1200 0 0 {name=l16 sig_type=std_logic lab=MIRROR}
T {diode unit} 800 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -1200 0 0 {name=Mmirror5
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -1230 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -1170 0 1 {name=l18 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1140 -1200 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -1200 0 0 {name=l20 sig_type=std_logic lab=MIRROR}
T {diode unit} 1080 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1200 0 0 {name=Mmirror6
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -1170 0 1 {name=l22 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1420 -1200 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l24 sig_type=std_logic lab=MIRROR}
T {diode unit} 1360 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -1200 0 0 {name=Mmirror7
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -1230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -1170 0 1 {name=l26 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1700 -1200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -1200 0 0 {name=l28 sig_type=std_logic lab=MIRROR}
T {diode unit} 1640 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -1200 0 0 {name=Mmirror8
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -1230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -1170 0 1 {name=l30 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1980 -1200 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -1200 0 0 {name=l32 sig_type=std_logic lab=MIRROR}
T {diode unit} 1920 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -1200 0 0 {name=Mtail1
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -1230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -1170 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2260 -1200 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -1200 0 0 {name=l36 sig_type=std_logic lab=MIRROR}
T {4 units: 20 nA tail} 2200 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -1200 0 0 {name=Mtail2
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -1230 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -1170 0 1 {name=l38 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2540 -1200 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 -1200 0 0 {name=l40 sig_type=std_logic lab=MIRROR}
T {tail unit} 2480 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1200 0 0 {name=Mtail3
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -1230 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2820 -1170 0 1 {name=l42 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2820 -1200 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -1200 0 0 {name=l44 sig_type=std_logic lab=MIRROR}
T {tail unit} 2760 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -1200 0 0 {name=Mtail4
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 -1230 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3100 -1170 0 1 {name=l46 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 3100 -1200 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3060 -1200 0 0 {name=l48 sig_type=std_logic lab=MIRROR}
T {tail unit} 3040 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -1200 0 0 {name=Mibias1
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -1230 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 -1170 0 1 {name=l50 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3380 -1200 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 -1200 0 0 {name=l52 sig_type=std_logic lab=MIRROR}
T {5 units: 25 nA out} 3320 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -1200 0 0 {name=Mibias2
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 -1230 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3660 -1170 0 1 {name=l54 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3660 -1200 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 -1200 0 0 {name=l56 sig_type=std_logic lab=MIRROR}
T {IBIAS unit} 3600 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -1200 0 0 {name=Mibias3
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3940 -1230 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3940 -1170 0 1 {name=l58 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 3940 -1200 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3900 -1200 0 0 {name=l60 sig_type=std_logic lab=MIRROR}
T {IBIAS unit} 3880 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -1200 0 0 {name=Mibias4
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -1230 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4220 -1170 0 1 {name=l62 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 4220 -1200 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -1200 0 0 {name=l64 sig_type=std_logic lab=MIRROR}
T {IBIAS unit} 4160 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -1200 0 0 {name=Mibias5
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 -1230 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4500 -1170 0 1 {name=l66 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 4500 -1200 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4460 -1200 0 0 {name=l68 sig_type=std_logic lab=MIRROR}
T {IBIAS unit} 4440 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4760 -1200 0 0 {name=Msense1
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4780 -1230 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4780 -1170 0 1 {name=l70 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 4780 -1200 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4740 -1200 0 0 {name=l72 sig_type=std_logic lab=MIRROR}
T {4 units: loop current /
2} 4720 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 -1200 0 0 {name=Msense2
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5060 -1230 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5060 -1170 0 1 {name=l74 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 5060 -1200 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5020 -1200 0 0 {name=l76 sig_type=std_logic lab=MIRROR}
T {sense unit} 5000 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5320 -1200 0 0 {name=Msense3
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5340 -1230 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5340 -1170 0 1 {name=l78 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 5340 -1200 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5300 -1200 0 0 {name=l80 sig_type=std_logic lab=MIRROR}
T {sense unit} 5280 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -1200 0 0 {name=Msense4
L=2
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5620 -1230 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5620 -1170 0 1 {name=l82 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 5620 -1200 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5580 -1200 0 0 {name=l84 sig_type=std_logic lab=MIRROR}
T {sense unit} 5560 -1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5880 -1200 0 0 {name=Mclamp_mirror
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5900 -1230 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5900 -1170 0 1 {name=l86 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 5900 -1200 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5860 -1200 0 0 {name=l88 sig_type=std_logic lab=PD_B}
T {PD: mirror off, minimum
switch} 5840 -1155 0 0 0.2 0.2 {}
T {OTA, follower, R and Cc} 0 -930 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=Mpair_ref
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l89 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l90 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l91 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l92 sig_type=std_logic lab=VREF}
T {pair W/L 2/8: gain over
300} -40 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -800 0 0 {name=Mpair_vr
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -830 0 1 {name=l93 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 300 -770 0 1 {name=l94 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 300 -800 0 1 {name=l95 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 260 -800 0 0 {name=l96 sig_type=std_logic lab=VR}
T {matches Mpair_ref} 240 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -800 0 0 {name=Mload_diode
L=8
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -830 0 1 {name=l97 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 580 -770 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -800 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l100 sig_type=std_logic lab=LOAD}
T {W/L 0.5/8: high output
resistance} 520 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -800 0 0 {name=Mload_out
L=8
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -830 0 1 {name=l101 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 860 -770 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -800 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l104 sig_type=std_logic lab=LOAD}
T {matches Mload_diode} 800 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -800 0 0 {name=Mclamp_load
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -830 0 1 {name=l105 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 1140 -770 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 -800 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -800 0 0 {name=l108 sig_type=std_logic lab=PD}
T {PD: load gate low} 1080 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=Mfollower
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l109 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l110 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l112 sig_type=std_logic lab=G}
T {W/L 4/2: weak inversion,
low gate level} 1360 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -800 0 0 {name=Mclamp_g
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -830 0 1 {name=l113 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1700 -770 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -800 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -800 0 0 {name=l116 sig_type=std_logic lab=PD}
T {PD: follower gate low} 1640 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -800 0 0 {name=Ccomp model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -830 0 1 {name=l117 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1960 -770 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {7.5 x 7.5 um: Cc 0.12 pF} 1920 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2240 -800 0 0 {name=R1
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 -830 0 1 {name=l119 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2240 -770 0 1 {name=l120 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 2220 -800 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {0.5 MOhm a body at tt in
the combined models, 10
MOhm in all} 2200 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2520 -800 0 0 {name=R2
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l122 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l123 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 2500 -800 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {equal body} 2480 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 -800 0 0 {name=R3
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 -830 0 1 {name=l125 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 2800 -770 0 1 {name=l126 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {equal body} 2760 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3080 -800 0 0 {name=R4
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3080 -830 0 1 {name=l128 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} 3080 -770 0 1 {name=l129 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 3060 -800 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {equal body} 3040 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3360 -800 0 0 {name=R5
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3360 -830 0 1 {name=l131 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 3360 -770 0 1 {name=l132 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 3340 -800 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {equal body} 3320 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3640 -800 0 0 {name=R6
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3640 -830 0 1 {name=l134 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 3640 -770 0 1 {name=l135 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} 3620 -800 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {equal body} 3600 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3920 -800 0 0 {name=R7
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3920 -830 0 1 {name=l137 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} 3920 -770 0 1 {name=l138 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 3900 -800 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {equal body} 3880 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4200 -800 0 0 {name=R8
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4200 -830 0 1 {name=l140 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 4200 -770 0 1 {name=l141 sig_type=std_logic lab=TAP8}
C {devices/lab_pin.sym} 4180 -800 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {equal body} 4160 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4480 -800 0 0 {name=R9
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4480 -830 0 1 {name=l143 sig_type=std_logic lab=TAP8}
C {devices/lab_pin.sym} 4480 -770 0 1 {name=l144 sig_type=std_logic lab=TAP9}
C {devices/lab_pin.sym} 4460 -800 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {equal body} 4440 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 4760 -800 0 0 {name=R10
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4760 -830 0 1 {name=l146 sig_type=std_logic lab=TAP9}
C {devices/lab_pin.sym} 4760 -770 0 1 {name=l147 sig_type=std_logic lab=TAP10}
C {devices/lab_pin.sym} 4740 -800 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {equal body} 4720 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5040 -800 0 0 {name=R11
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5040 -830 0 1 {name=l149 sig_type=std_logic lab=TAP10}
C {devices/lab_pin.sym} 5040 -770 0 1 {name=l150 sig_type=std_logic lab=TAP11}
C {devices/lab_pin.sym} 5020 -800 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {equal body} 5000 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5320 -800 0 0 {name=R12
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5320 -830 0 1 {name=l152 sig_type=std_logic lab=TAP11}
C {devices/lab_pin.sym} 5320 -770 0 1 {name=l153 sig_type=std_logic lab=TAP12}
C {devices/lab_pin.sym} 5300 -800 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {equal body} 5280 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5600 -800 0 0 {name=R13
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5600 -830 0 1 {name=l155 sig_type=std_logic lab=TAP12}
C {devices/lab_pin.sym} 5600 -770 0 1 {name=l156 sig_type=std_logic lab=TAP13}
C {devices/lab_pin.sym} 5580 -800 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {equal body} 5560 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5880 -800 0 0 {name=R14
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5880 -830 0 1 {name=l158 sig_type=std_logic lab=TAP13}
C {devices/lab_pin.sym} 5880 -770 0 1 {name=l159 sig_type=std_logic lab=TAP14}
C {devices/lab_pin.sym} 5860 -800 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {equal body} 5840 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6160 -800 0 0 {name=R15
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6160 -830 0 1 {name=l161 sig_type=std_logic lab=TAP14}
C {devices/lab_pin.sym} 6160 -770 0 1 {name=l162 sig_type=std_logic lab=TAP15}
C {devices/lab_pin.sym} 6140 -800 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {equal body} 6120 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6440 -800 0 0 {name=R16
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6440 -830 0 1 {name=l164 sig_type=std_logic lab=TAP15}
C {devices/lab_pin.sym} 6440 -770 0 1 {name=l165 sig_type=std_logic lab=TAP16}
C {devices/lab_pin.sym} 6420 -800 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {equal body} 6400 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 6720 -800 0 0 {name=R17
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6720 -830 0 1 {name=l167 sig_type=std_logic lab=TAP16}
C {devices/lab_pin.sym} 6720 -770 0 1 {name=l168 sig_type=std_logic lab=TAP17}
C {devices/lab_pin.sym} 6700 -800 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {equal body} 6680 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7000 -800 0 0 {name=R18
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7000 -830 0 1 {name=l170 sig_type=std_logic lab=TAP17}
C {devices/lab_pin.sym} 7000 -770 0 1 {name=l171 sig_type=std_logic lab=TAP18}
C {devices/lab_pin.sym} 6980 -800 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {equal body} 6960 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7280 -800 0 0 {name=R19
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7280 -830 0 1 {name=l173 sig_type=std_logic lab=TAP18}
C {devices/lab_pin.sym} 7280 -770 0 1 {name=l174 sig_type=std_logic lab=TAP19}
C {devices/lab_pin.sym} 7260 -800 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {equal body} 7240 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 7560 -800 0 0 {name=R20
L=67.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7560 -830 0 1 {name=l176 sig_type=std_logic lab=TAP19}
C {devices/lab_pin.sym} 7560 -770 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7540 -800 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {equal body} 7520 -755 0 0 0.2 0.2 {}
T {start-up leg and reference branch, on until READY} 0 -530 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mleg_enable
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l180 sig_type=std_logic lab=LEG_SUPPLY}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l182 sig_type=std_logic lab=PD}
T {PD: leg off} -40 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -400 0 0 {name=Mleg1
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l183 sig_type=std_logic lab=LEG_SUPPLY}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l184 sig_type=std_logic lab=LEG1}
C {devices/lab_pin.sym} 300 -400 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {7 in series: 50 to 120
nA} 240 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 0 {name=Mleg2
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l187 sig_type=std_logic lab=LEG1}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l188 sig_type=std_logic lab=LEG2}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {leg stack} 520 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -400 0 0 {name=Mleg3
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l191 sig_type=std_logic lab=LEG2}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l192 sig_type=std_logic lab=LEG3}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {leg stack} 800 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -400 0 0 {name=Mleg4
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -430 0 1 {name=l195 sig_type=std_logic lab=LEG3}
C {devices/lab_pin.sym} 1140 -370 0 1 {name=l196 sig_type=std_logic lab=LEG4}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {leg stack} 1080 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=Mleg5
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l199 sig_type=std_logic lab=LEG4}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l200 sig_type=std_logic lab=LEG5}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {leg stack} 1360 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -400 0 0 {name=Mleg6
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l203 sig_type=std_logic lab=LEG5}
C {devices/lab_pin.sym} 1700 -370 0 1 {name=l204 sig_type=std_logic lab=LEG6}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {leg stack} 1640 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -400 0 0 {name=Mleg7
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -430 0 1 {name=l207 sig_type=std_logic lab=LEG6}
C {devices/lab_pin.sym} 1980 -370 0 1 {name=l208 sig_type=std_logic lab=LEG7}
C {devices/lab_pin.sym} 1980 -400 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -400 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {leg stack} 1920 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -400 0 0 {name=Mleg_switch
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -430 0 1 {name=l211 sig_type=std_logic lab=LEG7}
C {devices/lab_pin.sym} 2260 -370 0 1 {name=l212 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2260 -400 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l214 sig_type=std_logic lab=READY}
T {at the G end, so the
stack keeps its charge} 2200 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -400 0 0 {name=Mref1
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -430 0 1 {name=l215 sig_type=std_logic lab=LEG_SUPPLY}
C {devices/lab_pin.sym} 2540 -370 0 1 {name=l216 sig_type=std_logic lab=REF1}
C {devices/lab_pin.sym} 2540 -400 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 -400 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {copy of the leg stack} 2480 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=Mref2
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l219 sig_type=std_logic lab=REF1}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l220 sig_type=std_logic lab=REF2}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {reference stack} 2760 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -400 0 0 {name=Mref3
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 -430 0 1 {name=l223 sig_type=std_logic lab=REF2}
C {devices/lab_pin.sym} 3100 -370 0 1 {name=l224 sig_type=std_logic lab=REF3}
C {devices/lab_pin.sym} 3100 -400 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3060 -400 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {reference stack} 3040 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -400 0 0 {name=Mref4
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 -430 0 1 {name=l227 sig_type=std_logic lab=REF3}
C {devices/lab_pin.sym} 3380 -370 0 1 {name=l228 sig_type=std_logic lab=REF4}
C {devices/lab_pin.sym} 3380 -400 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 -400 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {reference stack} 3320 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -400 0 0 {name=Mref5
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 -430 0 1 {name=l231 sig_type=std_logic lab=REF4}
C {devices/lab_pin.sym} 3660 -370 0 1 {name=l232 sig_type=std_logic lab=REF5}
C {devices/lab_pin.sym} 3660 -400 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3620 -400 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {reference stack} 3600 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -400 0 0 {name=Mref6
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3940 -430 0 1 {name=l235 sig_type=std_logic lab=REF5}
C {devices/lab_pin.sym} 3940 -370 0 1 {name=l236 sig_type=std_logic lab=REF6}
C {devices/lab_pin.sym} 3940 -400 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3900 -400 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {reference stack} 3880 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -400 0 0 {name=Mref7
L=20
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -430 0 1 {name=l239 sig_type=std_logic lab=REF6}
C {devices/lab_pin.sym} 4220 -370 0 1 {name=l240 sig_type=std_logic lab=REF7}
C {devices/lab_pin.sym} 4220 -400 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {reference stack} 4160 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4480 -400 0 0 {name=Mref_switch
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 -430 0 1 {name=l243 sig_type=std_logic lab=REF7}
C {devices/lab_pin.sym} 4500 -370 0 1 {name=l244 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 4500 -400 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4460 -400 0 0 {name=l246 sig_type=std_logic lab=READY}
T {minimum switch} 4440 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 -400 0 0 {name=Mstart_diode
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4780 -430 0 1 {name=l247 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 4780 -370 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4780 -400 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4740 -400 0 0 {name=l250 sig_type=std_logic lab=START}
T {W/L 4/1: ratio 38 to
Msense_pull} 4720 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 -400 0 0 {name=Mclamp_start
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5060 -430 0 1 {name=l251 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 5060 -370 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5060 -400 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5020 -400 0 0 {name=l254 sig_type=std_logic lab=PD}
T {PD: mirror gate low} 5000 -355 0 0 0.2 0.2 {}
T {loop sense, READY buffer and PD inverter} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Msense_pull
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l255 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l258 sig_type=std_logic lab=START}
T {W/L 0.42/4: a few nA of
pull-down} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=Mclamp_sense
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l259 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 300 30 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 0 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l262 sig_type=std_logic lab=PD}
T {PD: READY low} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=Mbuffer1_p
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 30 0 1 {name=l264 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} 580 0 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l266 sig_type=std_logic lab=SENSE}
T {long inverters: small
crowbar current} 520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=Mbuffer1_n
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l267 sig_type=std_logic lab=SENSE_B}
C {devices/lab_pin.sym} 860 30 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l270 sig_type=std_logic lab=SENSE}
T {same length as its pfet} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=Mbuffer2_p
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l272 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l274 sig_type=std_logic lab=SENSE_B}
T {drives the core's clamp
gates} 1080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mbuffer2_n
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l275 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l278 sig_type=std_logic lab=SENSE_B}
T {same length as its pfet} 1360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=Mpd_p
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l280 sig_type=std_logic lab=PD_B}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l282 sig_type=std_logic lab=PD}
T {local PD inverter} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=Mpd_n
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l283 sig_type=std_logic lab=PD_B}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l286 sig_type=std_logic lab=PD}
T {same length as its pfet} 1920 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=Csense model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l287 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {4 x 4 um: holds SENSE
low while VDD ramps} 2200 45 0 0 0.2 0.2 {}
T {Generated by xschem/dt_bias_gen.py. Edit the script, not this file.} 0 -1500 0 0 0.4 0.4 {}
T {estimated wire loads, left out of LVS} 0 220 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 350 0 0 {name=Cwire_g
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 0 320 0 1 {name=l289 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 0 380 0 1 {name=l290 sig_type=std_logic lab=VSS}
T {5 fF: estimated route} -40 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 280 350 0 0 {name=Cwire_vr
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 280 320 0 1 {name=l291 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 280 380 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {5 fF: estimated route} 240 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 350 0 0 {name=Cwire_load
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 560 320 0 1 {name=l293 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 560 380 0 1 {name=l294 sig_type=std_logic lab=VSS}
T {5 fF: estimated route} 520 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 350 0 0 {name=Cwire_tail
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 840 320 0 1 {name=l295 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 840 380 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {5 fF: estimated route} 800 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 1120 350 0 0 {name=Cwire_mirror
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l297 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {5 fF: estimated route} 1080 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 350 0 0 {name=Cwire_sense
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1400 320 0 1 {name=l299 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1400 380 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {5 fF: estimated route} 1360 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 350 0 0 {name=Cwire_start
m=1
value=5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {devices/lab_pin.sym} 1680 320 0 1 {name=l301 sig_type=std_logic lab=START}
C {devices/lab_pin.sym} 1680 380 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {5 fF: estimated route} 1640 395 0 0 0.2 0.2 {}
