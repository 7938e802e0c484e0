"""Types out xschem/dt_bias.sch: python3 xschem/dt_bias_gen.py > xschem/dt_bias.sch"""
import sys
import textwrap

NFET = "sky130_fd_pr/nfet_01v8.sym"
PFET = "sky130_fd_pr/pfet_01v8.sym"
RES = "sky130_fd_pr/res_xhigh_po_0p35.sym"
MIM = "sky130_fd_pr/cap_mim_m3_1.sym"
CAPA = "devices/capa.sym"

MOS_TAIL = ("nf=1\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            "sa=0 sb=0 sd=0\n")

out = []
label_count = [0]


def text(x, y, string, size=0.25):
    if size < 0.3:
        string = "\n".join(textwrap.wrap(string, 24))
    out.append(f"T {{{string}}} {x} {y} 0 0 {size} {size} {{}}")


def label(x, y, net, right):
    label_count[0] += 1
    flip = 1 if right else 0
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count[0]} sig_type=std_logic lab={net}}}")


def mos(kind, x, y, name, w, l, d, g, s, b, note):
    symbol = NFET if kind == "n" else PFET
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\n{MOS_TAIL}model={model}\nspiceprefix=X\n}}")
    top, bottom = (d, s) if kind == "n" else (s, d)
    label(x + 20, y - 30, top, True)
    label(x + 20, y + 30, bottom, True)
    label(x + 20, y, b, True)
    label(x - 20, y, g, False)
    if note:
        text(x - 40, y + 45, note, 0.2)


def resistor(x, y, name, length, top, bottom, body, note):
    out.append(f"C {{{RES}}} {x} {y} 0 0 {{name={name}\nL={length}\nmodel=res_xhigh_po_0p35\nspiceprefix=X\nmult=1}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)
    label(x - 20, y, body, False)
    text(x - 40, y + 45, note, 0.2)


def mim(x, y, name, size, top, bottom, note):
    out.append(f"C {{{MIM}}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={size} L={size} MF=1 spiceprefix=X}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)
    text(x - 40, y + 45, note, 0.2)


def wire_load(x, y, name, net, value):
    out.append(f"C {{{CAPA}}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\nfootprint=1206\ndevice=\"ceramic capacitor\"\nlvs_ignore=open}}")
    label(x, y - 30, net, True)
    label(x, y + 30, "VSS", True)
    text(x - 40, y + 45, "5 fF: estimated route", 0.2)


def port(kind, x, y, net, index):
    symbol = {"io": "devices/iopin.sym", "in": "devices/ipin.sym", "out": "devices/opin.sym"}[kind]
    out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name=p{index} lab={net}}}")


out.append("v {xschem version=3.4.7 file_version=1.2}")
out.append("G {}")
out.append("K {}")
out.append("V {}")
out.append("S {}")
out.append("E {}")

step = 280

# ports
for index, (kind, net) in enumerate([("io", "VDD"), ("io", "VSS"), ("in", "VREF"), ("in", "PD"),
                                     ("out", "IBIAS"), ("out", "READY")]):
    port(kind, -300, -1200 + 40 * index, net, index + 1)

# pfet mirror
y = -1200
text(0, y - 130, "pfet mirror, unit W/L 0.55/2 at 5 nA", 0.4)
x = 0
for prefix, count, drain, first_note, note in [
        ("Mmirror", 8, "MIRROR", "diode unit: 40 nA in 8", "diode unit"),
        ("Mtail", 4, "TAIL", "4 units: 20 nA tail", "tail unit"),
        ("Mibias", 5, "IBIAS", "5 units: 25 nA out", "IBIAS unit"),
        ("Msense", 4, "SENSE", "4 units: loop current / 2", "sense unit")]:
    for index in range(count):
        mos("p", x, y, f"{prefix}{index + 1}", 0.55, 2, drain, "MIRROR", "VDD", "VDD",
            first_note if index == 0 else note)
        x += step
mos("p", x, y, "Mclamp_mirror", 0.42, 0.5, "MIRROR", "PD_B", "VDD", "VDD", "PD: mirror off, minimum switch")

# OTA, follower, resistor
y = -800
text(0, y - 130, "OTA, follower, R and Cc", 0.4)
mos("p", 0, y, "Mpair_ref", 2, 8, "LOAD", "VREF", "TAIL", "TAIL", "pair W/L 2/8: gain over 300")
mos("p", step, y, "Mpair_vr", 2, 8, "G", "VR", "TAIL", "TAIL", "matches Mpair_ref")
mos("n", 2 * step, y, "Mload_diode", 0.5, 8, "LOAD", "LOAD", "VSS", "VSS", "W/L 0.5/8: high output resistance")
mos("n", 3 * step, y, "Mload_out", 0.5, 8, "G", "LOAD", "VSS", "VSS", "matches Mload_diode")
mos("n", 4 * step, y, "Mclamp_load", 0.42, 0.5, "LOAD", "PD", "VSS", "VSS", "PD: load gate low")
mos("n", 5 * step, y, "Mfollower", 4, 2, "MIRROR", "G", "VR", "VSS", "W/L 4/2: weak inversion, low gate level")
mos("n", 6 * step, y, "Mclamp_g", 0.42, 0.5, "G", "PD", "VSS", "VSS", "PD: follower gate low")
mim(7 * step, y, "Ccomp", 7.5, "G", "VSS", "7.5 x 7.5 um: Cc 0.12 pF")
# Each 135.6 um segment is drawn as two straight bodies of 67.75 um, so that
# the array is about as long as dt_core is wide.
bodies = 20
taps = ["VR"] + [f"TAP{index}" for index in range(1, bodies)] + ["VSS"]
for index in range(bodies):
    resistor((8 + index) * step, y, f"R{index + 1}", 67.75, taps[index], taps[index + 1], "VSS",
             "0.5 MOhm a body at tt in the combined models, 10 MOhm in all" if index == 0 else "equal body")

# start-up leg and its reference branch
y = -400
text(0, y - 130, "start-up leg and reference branch, on until READY", 0.4)
mos("p", 0, y, "Mleg_enable", 0.42, 0.5, "LEG_SUPPLY", "PD", "VDD", "VDD", "PD: leg off")


def stack(column, prefix, net, first_note, note):
    nets = ["LEG_SUPPLY"] + [f"{net}{index}" for index in range(1, 8)]
    for index in range(7):
        mos("p", (column + index) * step, y, f"{prefix}{index + 1}", 0.55, 20, nets[index + 1], "VSS", nets[index],
            "VDD", first_note if index == 0 else note)


stack(1, "Mleg", "LEG", "7 in series: 50 to 120 nA", "leg stack")
mos("p", 8 * step, y, "Mleg_switch", 0.42, 0.5, "G", "READY", "LEG7", "VDD", "at the G end, so the stack keeps its charge")
stack(9, "Mref", "REF", "copy of the leg stack", "reference stack")
mos("p", 16 * step, y, "Mref_switch", 0.42, 0.5, "START", "READY", "REF7", "VDD", "minimum switch")
mos("n", 17 * step, y, "Mstart_diode", 4, 1, "START", "START", "VSS", "VSS", "W/L 4/1: ratio 38 to Msense_pull")
mos("n", 18 * step, y, "Mclamp_start", 0.42, 0.5, "START", "PD", "VSS", "VSS", "PD: mirror gate low")

# sense, READY and PD_B
y = 0
text(0, y - 130, "loop sense, READY buffer and PD inverter", 0.4)
mos("n", 0, y, "Msense_pull", 0.42, 4, "SENSE", "START", "VSS", "VSS", "W/L 0.42/4: a few nA of pull-down")
mos("n", step, y, "Mclamp_sense", 0.42, 0.5, "SENSE", "PD", "VSS", "VSS", "PD: READY low")
mos("p", 2 * step, y, "Mbuffer1_p", 0.42, 1, "SENSE_B", "SENSE", "VDD", "VDD", "long inverters: small crowbar current")
mos("n", 3 * step, y, "Mbuffer1_n", 0.42, 1, "SENSE_B", "SENSE", "VSS", "VSS", "same length as its pfet")
mos("p", 4 * step, y, "Mbuffer2_p", 0.42, 1, "READY", "SENSE_B", "VDD", "VDD", "drives the core's clamp gates")
mos("n", 5 * step, y, "Mbuffer2_n", 0.42, 1, "READY", "SENSE_B", "VSS", "VSS", "same length as its pfet")
mos("p", 6 * step, y, "Mpd_p", 0.42, 1, "PD_B", "PD", "VDD", "VDD", "local PD inverter")
mos("n", 7 * step, y, "Mpd_n", 0.42, 1, "PD_B", "PD", "VSS", "VSS", "same length as its pfet")
mim(8 * step, y, "Csense", 4, "SENSE", "VSS", "4 x 4 um: holds SENSE low while VDD ramps")

# generator note
text(0, -1500, "Generated by xschem/dt_bias_gen.py. Edit the script, not this file.", 0.4)

# wire loads
y = 350
text(0, y - 130, "estimated wire loads, left out of LVS", 0.4)
for index, net in enumerate(["G", "VR", "LOAD", "TAIL", "MIRROR", "SENSE", "START"]):
    wire_load(index * step, y, f"Cwire_{net.lower()}", net, "5f")

sys.stdout.write("\n".join(out) + "\n")
