"""The macro's pins as the built LEF, the top-level netlist and the Verilog stub give them."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "layout" / "duffel_trip.lef"
SPICE = ROOT / "spice" / "duffel_trip.spice"
VERILOG = ROOT / "verilog" / "duffel_trip.v"

POWER_PINS = ["VDD", "VSS"]
STRIPE_WIDTH_MIN = 1.6


def read(path):
    # A view that is not there fails the test: make test builds the layout first.
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing (run make layout)"
    return path.read_text()


# LEF

def lef_pins(text):
    """PIN entries of MACRO duffel_trip in file order, each with its USE and rectangles.

    Magic writes the PIN entries in the order of the port indices, which the
    layout script gives in the macro's port order.
    """
    macro = re.search(r"^MACRO duffel_trip\b(.*?)^END duffel_trip\b", text, re.M | re.S)
    assert macro, "the LEF has no MACRO duffel_trip"
    pins = []
    for match in re.finditer(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1\s*$", macro.group(1), re.M | re.S):
        name, body = match.groups()
        use = re.search(r"^\s*USE (\w+) ;", body, re.M)
        rects = [tuple(float(value) for value in rect)
                 for rect in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)]
        pins.append({"name": name, "use": use.group(1) if use else None, "rects": rects})
    return pins


def lef_size(text):
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    assert size, "the LEF has no SIZE"
    return float(size.group(1)), float(size.group(2))


# SPICE

def spice_ports(text):
    # join continuation lines before reading the .subckt line
    joined = re.sub(r"\n\+", " ", text)
    subckt = re.search(r"^\.subckt\s+duffel_trip\s+(.*)$", joined, re.M | re.I)
    assert subckt, "spice/duffel_trip.spice has no .subckt duffel_trip"
    return [word for word in subckt.group(1).split() if "=" not in word]


# Verilog

def verilog_ports(text, defines):
    """Port names of module duffel_trip in order, after `ifdef blocks are resolved."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    kept = []
    stack = []
    for line in text.splitlines():
        directive = re.match(r"\s*`(ifdef|ifndef|else|endif)\b\s*(\w*)", line)
        if directive:
            word, macro = directive.groups()
            if word in ("ifdef", "ifndef"):
                stack.append((macro in defines) == (word == "ifdef"))
            elif word == "else":
                stack[-1] = not stack[-1]
            else:
                stack.pop()
            continue
        if all(stack):
            kept.append(line)
    assert not stack, "unbalanced `ifdef in the stub"
    module = re.search(r"\bmodule\s+duffel_trip\b\s*(#\s*\((?:[^()]|\([^()]*\))*\))?\s*\((.*?)\)\s*;",
                       "\n".join(kept), re.S)
    assert module, "verilog/duffel_trip.v has no module duffel_trip"
    ports = []
    for declaration in module.group(2).split(","):
        words = re.sub(r"\[[^\]]*\]", " ", declaration).split()
        assert words and words[0] in ("input", "output", "inout"), f"port declaration not read: {declaration.strip()}"
        ports.append(words[-1])
    return ports


def test_lef_spice_and_verilog_name_the_same_pins_in_the_same_order():
    lef = [pin["name"] for pin in lef_pins(read(LEF))]
    spice = spice_ports(read(SPICE))
    verilog = verilog_ports(read(VERILOG), {"USE_POWER_PINS"})
    assert lef == spice, f"LEF {lef} against SPICE {spice}"
    assert verilog == spice, f"Verilog {verilog} against SPICE {spice}"


def test_stub_keeps_its_supply_pins_under_use_power_pins():
    spice = spice_ports(read(SPICE))
    plain = verilog_ports(read(VERILOG), set())
    assert plain == [port for port in spice if port not in POWER_PINS]


def test_power_pins_are_stripes_over_the_full_height():
    text = read(LEF)
    width, height = lef_size(text)
    pins = {pin["name"]: pin for pin in lef_pins(text)}
    for name, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        assert pins[name]["use"] == use, f"{name} has USE {pins[name]['use']}"
        stripes = [(x1, y1, x2, y2) for x1, y1, x2, y2 in pins[name]["rects"]
                   if x2 - x1 > STRIPE_WIDTH_MIN - 1e-6 and y1 <= 0 and y2 > height - 1e-6]
        assert stripes, f"{name} has no rectangle {STRIPE_WIDTH_MIN} um wide over the height {height} um"
    for name, pin in pins.items():
        if name not in POWER_PINS:
            assert pin["use"] == "SIGNAL", f"{name} has USE {pin['use']}"


def test_readers_on_a_small_case():
    lef = """MACRO duffel_trip
  SIZE 10.000 BY 20.000 ;
  PIN B
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 1.600 20.000 ;
    END
  END B
  PIN A
    USE SIGNAL ;
  END A
END duffel_trip
"""
    pins = lef_pins(lef)
    assert [pin["name"] for pin in pins] == ["B", "A"]
    assert pins[0]["rects"] == [(0.0, 0.0, 1.6, 20.0)]
    assert spice_ports(".subckt duffel_trip B\n+ A W=1\n.ends\n") == ["B", "A"]
    verilog = """module duffel_trip #(parameter real X = 1.0, parameter real Y = f(2)) (
`ifdef USE_POWER_PINS
    inout B, // supply
`endif
    input real A,
    output reg [1:0] Q
);
endmodule
"""
    assert verilog_ports(verilog, {"USE_POWER_PINS"}) == ["B", "A", "Q"]
    assert verilog_ports(verilog, set()) == ["A", "Q"]
