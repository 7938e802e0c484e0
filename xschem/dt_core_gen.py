"""Types out xschem/dt_core.sch: python3 xschem/dt_core_gen.py > xschem/dt_core.sch

Unit devices sit on a grid and their nets are joined by labels.
"""
import sys

NFET = "sky130_fd_pr/nfet_01v8.sym"
LVT = "sky130_fd_pr/nfet_01v8_lvt.sym"
PFET = "sky130_fd_pr/pfet_01v8.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"
WIRE = "devices/capa.sym"

MOS_TEXT = """W={w}
L={l}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""

# group title, column x, then rows of (name, symbol, nets, size, reason)
# nets: MOS (drain, gate, source, body); capacitor (top, bottom)
# cell unit: L 0.68 holds the width's mismatch spread at ss_cold, and is kept short
# for the delay goal and the pair's V_DS at the flip
UNIT_P = (3, 0.68)
UNIT_TAIL = (1, 8)
UNIT_MIRROR = (1.12, 8)
UNIT_PAIR = (2, 4)
TAIL_UNITS = 5
INV = (0.42, 0.5)
SWITCH = (0.42, 0.15)

groups = []


def group(title, x, y, rows):
    groups.append((title, x, y, rows))


group("tail mirror", 0, 0, [
    ("MTD", NFET, ("IBIAS", "IBIAS", "VSS", "VSS"), UNIT_TAIL, "W/L 1/8: long diode for the 25 nA of IBIAS"),
    *[(f"MT{i}", NFET, ("TAIL", "IBIAS", "VSS", "VSS"), UNIT_MIRROR, "5 units of 1.12/8 on a 1/8 diode: I0 = 5.6 IBIAS") for i in range(1, TAIL_UNITS + 1)],
    ("MTOFF", NFET, ("IBIAS", "PD", "VSS", "VSS"), (0.42, 1), "PD: mirror gate to VSS, L 1 for low leakage"),
])
group("input pair", 700, 0, [
    *[(f"MP{i}", LVT, ("A", "INP", "TAIL", "VSS"), UNIT_PAIR, "W/L 2/4, 4 per side: IC about 0.05 at I0/2") for i in range(1, 5)],
    *[(f"MM{i}", LVT, ("B", "INM", "TAIL", "VSS"), UNIT_PAIR, "W/L 2/4, 4 per side: IC about 0.05 at I0/2") for i in range(1, 5)],
])
group("hysteresis cell", 1400, 0, [
    *[(f"MLA{i}", PFET, ("A", "A", "VDD", "VDD"), UNIT_P, "diode of A, 2 units") for i in range(1, 3)],
    *[(f"MCA{i}", PFET, ("A", "B", "VDD", "VDD"), UNIT_P, "cross into A, 4 units: r_h = 2") for i in range(1, 5)],
    *[(f"MLB{i}", PFET, ("B", "B", "VDD", "VDD"), UNIT_P, "diode of B, 2 units") for i in range(1, 3)],
    *[(f"MCB{i}", PFET, ("B", "A", "VDD", "VDD"), UNIT_P, "cross into B, 4 units: r_h = 2") for i in range(1, 5)],
])
group("output stage", 2100, 0, [
    ("M01", PFET, ("Y", "A", "VDD", "VDD"), UNIT_P, "one cell unit: 1/2 of diode A, faster Y than 1/4"),
    ("MA", PFET, ("DOWN", "B", "VDD", "VDD"), UNIT_P, "one cell unit: 1/2 of diode B, faster Y than 1/4"),
    ("MDD", NFET, ("DOWN", "DOWN", "VSS", "VSS"), (0.5, 1), "W/L 0.5/1: small gate, quick DOWN node"),
    ("M02", NFET, ("Y", "DOWN", "VSS", "VSS"), (0.5, 1), "as MDD: 1:1 pull-down"),
    ("MYP", PFET, ("Y_B", "Y", "VDD", "VDD"), INV, "L 0.5: low pfet leakage at ff_hot"),
    ("MYN", NFET, ("Y_B", "Y", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
    ("MOP", PFET, ("OUT", "Y_B", "VDD", "VDD"), INV, "L 0.5: low pfet leakage at ff_hot"),
    ("MON", NFET, ("OUT", "Y_B", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
])
group("power-down and wake", 2800, 0, [
    ("MPDP", PFET, ("PD_B", "PD", "VDD", "VDD"), INV, "L 0.5: low pfet leakage at ff_hot"),
    ("MPDN", NFET, ("PD_B", "PD", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
    ("MHR", PFET, ("HOLD", "READY", "VDD", "VDD"), (0.42, 1), "HOLD high while READY low, L 1"),
    ("MHP", PFET, ("HOLD", "PD_B", "VDD", "VDD"), (0.42, 1), "HOLD high while PD high, L 1"),
    ("MHS", NFET, ("HOLD", "READY", "RELEASE", "VSS"), (0.42, 1), "READY enables the discharge"),
    ("MHC1", NFET, ("RELEASE", "IBIAS", "COPY", "VSS"), UNIT_TAIL, "2 tail units in series: about IBIAS/2"),
    ("MHC2", NFET, ("COPY", "IBIAS", "VSS", "VSS"), UNIT_TAIL, "2 tail units in series: about IBIAS/2"),
    ("CHOLD", MIM, ("HOLD", "VDD"), (5, 5), "50 fF to VDD: HOLD rises with the supply ramp, falls a few us after the tail starts"),
    ("MHIP", PFET, ("HOLD_B", "HOLD", "VDD", "VDD"), INV, "L 0.5: low pfet leakage at ff_hot"),
    ("MHIN", NFET, ("HOLD_B", "HOLD", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
    ("MCLA", PFET, ("A", "HOLD_B", "VDD", "VDD"), (0.42, 0.5), "A clamp while HOLD high, well over I0"),
    ("MCLB", PFET, ("B", "VDD", "VDD", "VDD"), (0.42, 0.5), "dummy clamp: B sees the junction of MCLA"),
    ("MCLY", NFET, ("Y", "HOLD", "VSS", "VSS"), SWITCH, "Y clamp while HOLD high"),
    ("MCLO", LVT, ("OUT", "HOLD", "VSS", "VSS"), (0.42, 0.35), "OUT clamp while HOLD high, lvt: holds OUT low from about 0.35 V of a supply ramp"),
])
group("wire loads", 3500, 0, [
    ("CWA", WIRE, ("A", "VSS"), "5f", "estimated wire load"),
    ("CWB", WIRE, ("B", "VSS"), "5f", "estimated wire load"),
    ("CWY", WIRE, ("Y", "VSS"), "5f", "estimated wire load"),
    ("CWT", WIRE, ("TAIL", "VSS"), "5f", "estimated wire load"),
])

PINS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INM", "ipin"), ("PD", "ipin"),
        ("READY", "ipin"), ("IBIAS", "iopin"), ("OUT", "opin")]

out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
count = 0


def label(x, y, net, flip=0):
    global count
    count += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count} sig_type=std_logic lab={net}}}")


def wire(x1, y1, x2, y2, net):
    out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")


for index, (name, kind) in enumerate(PINS):
    y = -400 + 40 * index
    out.append(f"C {{{kind}.sym}} -300 {y} 0 0 {{name=p{index + 1} lab={name}}}")

out.append("T {Generated by xschem/dt_core_gen.py. Edit the script, not this file.} -300 -600 0 0 0.4 0.4 {}")

for title, x0, y0, rows in groups:
    out.append(f"T {{{title}}} {x0} {y0 - 120} 0 0 0.4 0.4 {{}}")
    for row, (name, symbol, nets, size, reason) in enumerate(rows):
        x, y = x0 + 100, y0 + 160 * row
        if symbol in (WIRE, MIM):
            top, bottom = nets
            if symbol == WIRE:
                out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={size}\nlvs_ignore=open}}")
            else:
                out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={size[0]} L={size[1]} MF=1 spiceprefix=X}}")
            wire(x, y - 30, x, y - 50, top)
            label(x, y - 50, top)
            wire(x, y + 30, x, y + 50, bottom)
            label(x, y + 50, bottom)
        else:
            drain, gate, source, body = nets
            model = symbol.split("/")[1][:-4]
            params = MOS_TEXT.format(w=size[0], l=size[1], model=model)
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{params}\n}}")
            top, bottom = (source, drain) if symbol == PFET else (drain, source)
            wire(x + 20, y - 30, x + 20, y - 50, top)
            label(x + 20, y - 50, top, 1)
            wire(x + 20, y + 30, x + 20, y + 50, bottom)
            label(x + 20, y + 50, bottom, 1)
            wire(x - 20, y, x - 40, y, gate)
            label(x - 40, y, gate)
            wire(x + 20, y, x + 40, y, body)
            label(x + 40, y, body, 1)
        out.append(f"T {{{reason}}} {x + 120} {y - 10} 0 0 0.2 0.2 {{}}")

sys.stdout.write("\n".join(out) + "\n")
