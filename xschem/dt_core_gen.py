"""Types out xschem/dt_core.sch: python3 xschem/dt_core_gen.py > xschem/dt_core.sch

Unit devices sit on a grid and their nets are joined by labels.
"""
import sys

from unit_schematic import LVT, MIM, NFET, PFET, WIRE, schematic

# group title, column x, then rows of (name, symbol, nets, size, reason)
# nets: MOS (drain, gate, source, body); capacitor (top, bottom)
# cell unit: L 0.68 holds the width's mismatch spread at ss_cold, and is kept short
# for the delay goal and the pair's V_DS at the flip
UNIT_P = (3, 0.68)
# half of M01 or MA: a narrow pfet carries more current per um in the kit's
# model (1.5/0.68 carries 0.77 of a 3/0.68 unit), so 1.2/0.88 is the half at tt
HALF_P = (1.2, 0.88)
UNIT_TAIL = (1, 8)
UNIT_MIRROR = (1.12, 8)
UNIT_PAIR = (2, 4)
TAIL_UNITS = 5
INV = (0.42, 0.5)
SWITCH = (0.42, 0.15)
# mode switch: 1.5/0.15 is about 2 kOhm at ss_cold, 1.62 V, so under 0.2 mV at
# the 70 nA of a diode unit
MODE_SWITCH = (1.5, 0.15)
GATE = (0.42, 0.15)
# xor gates: one is always off between Q0 and Q0_B, and at L 0.15 it leaks
# about 2 nA at ff_hot, ten times the rest of the macro in PD
DECODE = (0.42, 0.5)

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
    ("MLA1", PFET, ("A", "A", "VDD", "VDD"), UNIT_P, "diode of A, 2 units in codes 0 and 1"),
    ("MLA2", PFET, ("A", "A", "SDA", "VDD"), UNIT_P, "diode of A, unit switched off in codes 2 and 3"),
    *[(f"MCA{i}", PFET, ("A", "B", "VDD", "VDD"), UNIT_P, "cross into A, 4 units in codes 0 and 3: r_h = 2") for i in range(1, 4)],
    ("MCA4", PFET, ("A", "B", "SCA", "VDD"), UNIT_P, "cross into A, unit switched off in codes 1 and 2"),
    ("MLB1", PFET, ("B", "B", "VDD", "VDD"), UNIT_P, "diode of B, 2 units in codes 0 and 1"),
    ("MLB2", PFET, ("B", "B", "SDB", "VDD"), UNIT_P, "diode of B, unit switched off in codes 2 and 3"),
    *[(f"MCB{i}", PFET, ("B", "A", "VDD", "VDD"), UNIT_P, "cross into B, 4 units in codes 0 and 3: r_h = 2") for i in range(1, 4)],
    ("MCB4", PFET, ("B", "A", "SCB", "VDD"), UNIT_P, "cross into B, unit switched off in codes 1 and 2"),
])
group("output stage", 2100, 0, [
    ("M01A", PFET, ("Y", "A", "VDD", "VDD"), HALF_P, "half a cell unit: M01 is 1/2 of diode A, faster Y than 1/4"),
    ("M01B", PFET, ("Y", "A", "S01", "VDD"), HALF_P, "other half, off with a diode unit: 1/2 of diode A in every code"),
    ("MAA", PFET, ("DOWN", "B", "VDD", "VDD"), HALF_P, "half a cell unit: MA is 1/2 of diode B, faster Y than 1/4"),
    ("MAB", PFET, ("DOWN", "B", "SMA", "VDD"), HALF_P, "other half, off with a diode unit: 1/2 of diode B in every code"),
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
# Q1 (HYS1 latched) turns off a diode unit per side and the half of M01 and
# MA that follows it; XOFF turns off a cross unit per side.
group("mode switches", 3500, 0, [
    ("MSDA", PFET, ("SDA", "Q1", "VDD", "VDD"), MODE_SWITCH, "source switch of A's second diode unit: drain and gate stay on A"),
    ("MSDB", PFET, ("SDB", "Q1", "VDD", "VDD"), MODE_SWITCH, "source switch of B's second diode unit"),
    ("MSCA", PFET, ("SCA", "XOFF", "VDD", "VDD"), MODE_SWITCH, "source switch of A's middle cross unit"),
    ("MSCB", PFET, ("SCB", "XOFF", "VDD", "VDD"), MODE_SWITCH, "source switch of B's middle cross unit"),
    ("MS01", PFET, ("S01", "Q1", "VDD", "VDD"), MODE_SWITCH, "follows the diode switches: M01 stays 1:2"),
    ("MSMA", PFET, ("SMA", "Q1", "VDD", "VDD"), MODE_SWITCH, "follows the diode switches: MA stays 1:2"),
])
# Latch k: HYSk passes to Xk while HOLD is high (PD, or the bias not yet ready),
# and Qk feeds back to Xk while HOLD is low, so a code written while the cell
# runs waits for the next power-down.
latch = []
for k in (0, 1):
    latch += [
        (f"MI{k}N", NFET, (f"X{k}", "HOLD_D", f"HYS{k}", "VSS"), GATE, "input gate, on while HOLD is high"),
        (f"MI{k}P", PFET, (f"X{k}", "HOLD_B", f"HYS{k}", "VDD"), GATE, "input gate, on while HOLD is high"),
        (f"MX{k}P", PFET, (f"Q{k}_B", f"X{k}", "VDD", "VDD"), INV, "L 0.5: low leakage, the latch stays powered in PD"),
        (f"MX{k}N", NFET, (f"Q{k}_B", f"X{k}", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
        (f"MQ{k}P", PFET, (f"Q{k}", f"Q{k}_B", "VDD", "VDD"), INV, "L 0.5: low leakage, the latch stays powered in PD"),
        (f"MQ{k}N", NFET, (f"Q{k}", f"Q{k}_B", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
        (f"MK{k}N", NFET, (f"X{k}", "HOLD_B", f"Q{k}", "VSS"), GATE, "keeper gate, on while HOLD is low"),
        (f"MK{k}P", PFET, (f"X{k}", "HOLD_D", f"Q{k}", "VDD"), GATE, "keeper gate, on while HOLD is low"),
    ]
group("mode latches", 4200, 0, latch)
group("mode decode", 4900, 0, [
    ("MHDP", PFET, ("HOLD_D", "HOLD_B", "VDD", "VDD"), INV, "HOLD again with a sharp edge, so HOLD's own load stays as it is"),
    ("MHDN", NFET, ("HOLD_D", "HOLD_B", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
    ("MXEN", NFET, ("XOFF", "Q1", "Q0_B", "VSS"), DECODE, "XOFF = Q1 xor Q0: Q0_B while Q1 is high"),
    ("MXEP", PFET, ("XOFF", "Q1_B", "Q0_B", "VDD"), DECODE, "XOFF = Q1 xor Q0: Q0_B while Q1 is high"),
    ("MXON", NFET, ("XOFF", "Q1_B", "Q0", "VSS"), DECODE, "XOFF = Q1 xor Q0: Q0 while Q1 is low"),
    ("MXOP", PFET, ("XOFF", "Q1", "Q0", "VDD"), DECODE, "XOFF = Q1 xor Q0: Q0 while Q1 is low"),
])
group("wire loads", 5600, 0, [
    ("CWA", WIRE, ("A", "VSS"), "5f", "estimated wire load"),
    ("CWB", WIRE, ("B", "VSS"), "5f", "estimated wire load"),
    ("CWY", WIRE, ("Y", "VSS"), "5f", "estimated wire load"),
    ("CWT", WIRE, ("TAIL", "VSS"), "5f", "estimated wire load"),
])

PINS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INM", "ipin"), ("PD", "ipin"),
        ("HYS0", "ipin"), ("HYS1", "ipin"), ("READY", "ipin"), ("IBIAS", "iopin"), ("OUT", "opin")]

sys.stdout.write(schematic("xschem/dt_core_gen.py", PINS, groups))
