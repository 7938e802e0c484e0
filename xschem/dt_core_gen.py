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

sys.stdout.write(schematic("xschem/dt_core_gen.py", PINS, groups))
