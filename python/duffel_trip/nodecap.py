"""Capacitance of cell nodes A and B, read by AC current at 100 MHz."""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from .measure import NUMBER

FREQUENCY = 100e6
CORNERS = ("tt", "ss_cold", "ff_hot")
THRESHOLDS = (0.7, 1.1)
STATES = (("OUT high", 0.1), ("OUT low", -0.1))
# mode codes of the pair's V_DS table: code 0 and the two with one diode unit off
VDS_CODES = (0, 2, 3)



class MeasureError(Exception):
    pass


def expose_nodes(cells: str, nodes: tuple[str, ...] = ("a", "b")) -> str:
    """Give the dt_core subcircuit more ports, its inner nets (A and B unless told)."""
    pattern = re.compile(r"^(\.subckt dt_core VDD VSS INP INM PD HYS0 HYS1 READY IBIAS OUT)\s*$", re.MULTILINE | re.IGNORECASE)
    match = pattern.search(cells)
    if not match:
        raise MeasureError("no dt_core subcircuit with the port order VDD VSS INP INM PD HYS0 HYS1 READY IBIAS OUT")
    body = cells[match.end():cells.lower().index(".ends", match.end())]
    names = {token.lower() for token in re.findall(r"[A-Za-z_][\w.]*", body)}
    missing = [node for node in nodes if node not in names]
    if missing:
        raise MeasureError(f"dt_core has no nets named {' and '.join(node.upper() for node in missing)}")
    return cells[:match.start()] + match.group(1) + " " + " ".join(nodes) + cells[match.end():]


def measure_control(node: str, checks: str = "") -> str:
    """Control block that reads C = Im(1/V) / (2 pi f) for 1 A of AC current into node."""
    return f""".control
set num_threads=1
op
{checks}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let admittance = 1/v({node})
let c_ff = imag(admittance)/(2*pi*{FREQUENCY:g})*1e15
print c_ff
.endc
"""


OPERATING_CHECKS = """let vr_error = abs(v(xdut.xbias.vr) - v(vref))/v(vref)
let split = abs(v(a) - v(b))
let op_ok = 1
if vr_error gt 0.02
  let op_ok = 0
end
if split lt 0.3
  let op_ok = 0
end
print op_ok"""


def macro_deck(header: str, cells: Path, vth: float, offset: float, control: str, source: str = "",
               code: int = 0) -> str:
    return f"""duffel-trip node capacitance
{header}
.include {cells}
.subckt duffel_trip_probe VDD VSS INP INM VREF PD HYS0 HYS1 OUT A B TAIL
xbias VDD VSS VREF PD IBIAS READY dt_bias
* The latches take the code only while HOLD is high, which an operating point
* never passes, so either state may come out. Their outputs Q0 and Q1 are tied
* to the mode pins, the state that they hold after a power-down in that code.
xcore VDD VSS INP INM PD HYS0 HYS1 READY IBIAS OUT A B TAIL HYS0 HYS1 dt_core
.ends duffel_trip_probe

* mode code {code}
vhys0 hys0 0 {{vdd*{code % 2}}}
vhys1 hys1 0 {{vdd*{code // 2}}}

vdd vdd 0 {{vdd}}
vss vss 0 0
vld vld 0 {{vdd}}
vref vref_src 0 0.4
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k
vinp inp_src 0 {vth + offset}
rinp inp_src inp 1meg
vpd pd 0 0
xdut vdd vss inp inm vref pd hys0 hys1 out a b tail duffel_trip_probe
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1
{source}{control}.end
"""


def capacitance_deck(header: str, cells: Path, vth: float, offset: float, node: str) -> str:
    return macro_deck(header, cells, vth, offset, measure_control(node, OPERATING_CHECKS),
                      f"iac 0 {node} dc 0 ac 1\n")


def pair_vds_deck(header: str, cells: Path, vth: float, vh_mv: float, code: int = 0) -> str:
    """Operating point 0.2 mV past the static V_H, where only the high state is left."""
    control = f""".control
set num_threads=1
op
{OPERATING_CHECKS}
let vds_mv = 1000*(v(a) - v(tail))
print vds_mv
.endc
"""
    return macro_deck(header, cells, vth, (vh_mv + 0.2) / 1000, control, code=code)


def read_figure(output: str, name: str, need_op: bool = True) -> float:
    if need_op:
        op = re.search(rf"^op_ok\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)
        if not op:
            raise MeasureError("ngspice printed no op_ok")
        if float(op.group(1)) != 1:
            raise MeasureError("the operating point is not the running state (VR off VREF or A and B not split)")
    found = re.search(rf"^{name}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)
    if not found:
        raise MeasureError(f"ngspice printed no {name}")
    value = float(found.group(1))
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {value} is not a number")
    return value


def read_vh(log: str) -> float:
    found = re.search(rf"^vh_mv\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
    if not found:
        raise MeasureError("the hyst run printed no vh_mv")
    value = float(found.group(1))
    if not 0 < value < 100:
        raise MeasureError(f"vh_mv = {value} is no threshold of a working window")
    return value


def read_capacitance(output: str, need_op: bool = True) -> float:
    value = read_figure(output, "c_ff", need_op)
    if value <= 0:
        raise MeasureError(f"c_ff = {value} is not a capacitance")
    return value


def run_ngspice(deck: str, folder: Path, name: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {path}")
    return result.stdout


def run_folder(runs: Path, corner: str, code: int, vth: float) -> Path:
    return runs / f"{corner}_hys_{float(code)}_vth_{vth}"


def corner_files(runs: Path, corner: str) -> tuple[str, str]:
    folder = run_folder(runs, corner, 0, 0.7)
    run = (folder / "run.sp").read_text()
    if ".include cells.spice" not in run:
        raise MeasureError(f"{folder / 'run.sp'} does not include cells.spice")
    header = run[:run.index(".include cells.spice")]
    header = re.sub(r"^\.param (vth|hys)=.*\n", "", header, flags=re.MULTILINE)
    return header, (folder / "cells.spice").read_text()


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="spec/hyst folder of a signoff sim run of hyst")
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs, for the report")
    arguments = parser.parse_args(argv)

    rows, saturation, failures = [], [], []
    for corner in CORNERS:
        try:
            header, cells = corner_files(arguments.runs, corner)
            extracted = "Cw" in cells
            probe = arguments.work / corner / "cells.spice"
            probe.parent.mkdir(parents=True, exist_ok=True)
            probe.write_text(expose_nodes(cells, ("a", "b", "tail", "q0", "q1")))
        except (OSError, ValueError, MeasureError) as error:
            failures.append(f"{corner}: {error}")
            continue
        for vth in THRESHOLDS:
            for state, offset in STATES:
                values = []
                for node in ("a", "b"):
                    name = f"{corner}_{vth}_{state.split()[1]}_{node}"
                    try:
                        deck = capacitance_deck(header, probe.resolve(), vth, offset, node)
                        output = run_ngspice(deck, arguments.work / corner, name)
                        values.append(f"{read_capacitance(output):.1f}")
                    except MeasureError as error:
                        failures.append(f"{name}: {error}")
                        values.append("failed")
                rows.append([corner, f"{vth} V", state, *values, "extracted" if extracted else "schematic"])
            for code in VDS_CODES:
                name = f"{corner}_{vth}_code{code}_vds"
                try:
                    vh_mv = read_vh((run_folder(arguments.runs, corner, code, vth) / "run.log").read_text())
                    deck = pair_vds_deck(header, probe.resolve(), vth, vh_mv, code)
                    output = run_ngspice(deck, arguments.work / corner, name)
                    vds = f"{read_figure(output, 'vds_mv'):.1f}"
                except (OSError, MeasureError) as error:
                    failures.append(f"{name}: {error}")
                    vh_mv, vds = float("nan"), "failed"
                saturation.append([corner, f"{vth} V", str(code), f"{vh_mv:.2f}", vds,
                                   "extracted" if extracted else "schematic"])

    print("Node capacitance of A and B")
    print("===========================")
    print()
    print("Generated by ``make nodecap``, which runs ::")
    print()
    print(f"    {arguments.command}")
    print()
    print("and then reads, for every corner and threshold of that run, the capacitance")
    print("of A and B in mode code 0 with 1 A of AC current at 100 MHz, INP 100 mV above or below INM,")
    print("and the whole macro at its operating point (VR within 2 % of VREF).")
    print("C = Im(1/V) / (2 pi f). Devices and wiring are both counted.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cells in [["corner", "vth", "state", "A (fF)", "B (fF)", "dt_core"], *rows]:
        print(f"   * - {cells[0]}")
        for cell in cells[1:]:
            print(f"     - {cell}")
    print()
    print("The INP pair unit must stay saturated where the cell flips. Its V_DS is read")
    print("at the operating point with INP 0.2 mV above the static V_H of the same run,")
    print("where only the high state is left, in code 0 and in the two codes with one")
    print("diode unit off (2 and 3), whose higher V_SG at the flip leaves the pair less")
    print("headroom. 4 U_T is 94 mV at 0 C and 117 mV at 70 C. The run's exit status is")
    print("not used, because it judges each code's width row at every code of the run.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cells in [["corner", "vth", "code", "static V_H (mV)", "V_DS of MP (mV)", "dt_core"], *saturation]:
        print(f"   * - {cells[0]}")
        for cell in cells[1:]:
            print(f"     - {cell}")
    print()
    if failures:
        print("Failed runs:")
        print()
        for failure in failures:
            print(f"* {failure}")
        print()
    for failure in failures:
        print(f"nodecap: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
