"""Types out xschem/dt_osc.sch: python3 xschem/dt_osc_gen.py > xschem/dt_osc.sch"""
import sys

from unit_schematic import MIM, NFET, PFET, WIRE, schematic

# the IBIAS line's own unit; three in series give I_P of about IBIAS / 3
UNIT_N = (1, 8)
UNIT_P = (1, 8)
PUMP_UNITS = 3
BOOST_UNITS = 4
INV = (0.42, 0.5)
# switches on CS: L 0.5 for low leakage during PD at ff_hot, and little charge per edge
SWITCH = (0.42, 0.5)
HOLD_UNITS = 4

groups = []


def group(title, x, y, rows):
    groups.append((title, x, y, rows))


def stack(prefix, top, bottom, count, reason):
    """Units in series from top to bottom, gates on IBIAS."""
    nets = [top] + [f"{prefix}{i}" for i in range(1, count)] + [bottom]
    return [(f"M{prefix}{i + 1}", NFET, (nets[i], "IBIAS", nets[i + 1], "VSS"), UNIT_N, reason) for i in range(count)]


# The comparator's delay grows as the ramp slows, and bends the period against
# C_S. A third of IBIAS holds that bend to 0.4 % of full scale (design notes).
group("pump mirrors", 0, 0, [
    *stack("SINK", "SINK", "VSS", PUMP_UNITS, "3 IBIAS units in series: I_P of about IBIAS / 3 sunk"),
    *stack("REF", "PGATE", "VSS", PUMP_UNITS, "3 IBIAS units in series into the pfet diode"),
    ("MPDIODE", PFET, ("PGATE", "PGATE", "VDD", "VDD"), UNIT_P, "W/L 1/8: long diode, 1:1"),
    ("MSOURCE", PFET, ("SOURCE", "PGATE", "VDD", "VDD"), UNIT_P, "as the diode: I_P sourced"),
    ("MPOFF", PFET, ("PGATE", "PD_B", "VDD", "VDD"), (0.42, 1), "PD: pfet mirror gate to VDD, L 1"),
])
group("steering", 700, 0, [
    ("MSCS", NFET, ("CS", "OUT", "SINK", "VSS"), SWITCH, "sink from CS while OUT high"),
    ("MSDUMP", NFET, ("VDD", "OUT_B", "SINK", "VSS"), SWITCH, "sink from VDD while OUT low, so the mirror stays on"),
    ("MPCS", PFET, ("CS", "OUT", "SOURCE", "VDD"), SWITCH, "source into CS while OUT low"),
    ("MPDUMP", PFET, ("VSS", "OUT_B", "SOURCE", "VDD"), SWITCH, "source into VSS while OUT high"),
    ("MOBP", PFET, ("OUT_B", "OUT", "VDD", "VDD"), INV, "L 0.5: low pfet leakage at ff_hot"),
    ("MOBN", NFET, ("OUT_B", "OUT", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
])
group("hold copy", 1400, 0, [
    ("MPDP", PFET, ("PD_B", "PD", "VDD", "VDD"), INV, "L 0.5: low pfet leakage at ff_hot"),
    ("MPDN", NFET, ("PD_B", "PD", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
    ("MHR", PFET, ("HOLD", "READY", "VDD", "VDD"), (0.42, 1), "HOLD high while READY low, L 1"),
    ("MHP", PFET, ("HOLD", "PD_B", "VDD", "VDD"), (0.42, 1), "HOLD high while PD high, L 1"),
    ("MHS", NFET, ("HOLD", "READY", "RELEASE", "VSS"), (0.42, 1), "READY enables the discharge"),
    *[(f"MHC{i}", NFET, ("RELEASE" if i == 1 else f"COPY{i - 1}", "IBIAS", "VSS" if i == HOLD_UNITS else f"COPY{i}", "VSS"),
       UNIT_N, "4 units in series: half the core's discharge, so CS is let go after the cell")
      for i in range(1, HOLD_UNITS + 1)],
    ("CHOLD", MIM, ("HOLD", "VDD"), (5, 5), "50 fF to VDD, as in the core: HOLD rises with the supply ramp"),
])
group("CS tie", 2100, 0, [
    ("MTP1", PFET, ("TIE_B", "HOLD", "VDD", "VDD"), INV, "NAND of HOLD and PD_B"),
    ("MTP2", PFET, ("TIE_B", "PD_B", "VDD", "VDD"), INV, "NAND of HOLD and PD_B"),
    ("MTN1", NFET, ("TIE_B", "HOLD", "STACK", "VSS"), INV, "NAND of HOLD and PD_B"),
    ("MTN2", NFET, ("STACK", "PD_B", "VSS", "VSS"), INV, "NAND of HOLD and PD_B"),
    ("MTIP", PFET, ("TIE", "TIE_B", "VDD", "VDD"), INV, "L 0.5: low pfet leakage at ff_hot"),
    ("MTIN", NFET, ("TIE", "TIE_B", "VSS", "VSS"), INV, "L 0.5 to match its pfet"),
    ("MTGN", NFET, ("CS", "TIE", "INM", "VSS"), (4, 0.15), "W/L 4/0.15: 100 pF from 0 V or VDD within 5 mV of INM by the end of the hold at ss_cold"),
    ("MTGP", PFET, ("CS", "TIE_B", "INM", "VDD"), (4, 0.15), "pfet half of the tie, as the nfet"),
])
# The first ramp runs from INM to V_H at 5 I_P, so that the first edge comes
# soon after release at 100 pF. FIRST is a NOR latch, set while CS is tied and
# reset by the first rising edge of OUT. A ratioed keeper was flipped by OUT's
# falling edge (design notes).
group("first ramp", 2800, 0, [
    *[(f"MBOOST{i}", PFET, ("BOOST", "PGATE", "VDD", "VDD"), UNIT_P, "4 diode units: 4 I_P more on the first ramp")
      for i in range(1, BOOST_UNITS + 1)],
    ("MBCS", PFET, ("CS", "FIRST_B", "BOOST", "VDD"), SWITCH, "boost into CS while FIRST high"),
    ("MFP1", PFET, ("FIRST_P", "OUT", "VDD", "VDD"), INV, "FIRST = NOR of OUT and FIRST_B"),
    ("MFP2", PFET, ("FIRST", "FIRST_B", "FIRST_P", "VDD"), INV, "FIRST = NOR of OUT and FIRST_B"),
    ("MFN1", NFET, ("FIRST", "OUT", "VSS", "VSS"), INV, "FIRST = NOR of OUT and FIRST_B"),
    ("MFN2", NFET, ("FIRST", "FIRST_B", "VSS", "VSS"), INV, "FIRST = NOR of OUT and FIRST_B"),
    ("MGP1", PFET, ("FIRST_BP", "TIE", "VDD", "VDD"), INV, "FIRST_B = NOR of TIE and FIRST"),
    ("MGP2", PFET, ("FIRST_B", "FIRST", "FIRST_BP", "VDD"), INV, "FIRST_B = NOR of TIE and FIRST"),
    ("MGN1", NFET, ("FIRST_B", "TIE", "VSS", "VSS"), INV, "FIRST_B = NOR of TIE and FIRST"),
    ("MGN2", NFET, ("FIRST_B", "FIRST", "VSS", "VSS"), INV, "FIRST_B = NOR of TIE and FIRST"),
])
group("wire loads", 3500, 0, [
    ("CWCS", WIRE, ("CS", "VSS"), "5f", "estimated wire load"),
    ("CWSINK", WIRE, ("SINK", "VSS"), "2f", "estimated wire load"),
    ("CWSOURCE", WIRE, ("SOURCE", "VSS"), "2f", "estimated wire load"),
    ("CWHOLD", WIRE, ("HOLD", "VSS"), "2f", "estimated wire load"),
])

PINS = [("VDD", "iopin"), ("VSS", "iopin"), ("CS", "iopin"), ("INM", "ipin"), ("PD", "ipin"),
        ("READY", "ipin"), ("IBIAS", "iopin"), ("OUT", "ipin")]

sys.stdout.write(schematic("xschem/dt_osc_gen.py", PINS, groups))
