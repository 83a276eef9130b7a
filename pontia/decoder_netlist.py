"""Writes cells/gain_decoder.spice from the OpenROAD flow's routed netlist of rtl/gain_decoder.sv.

The pin pull-downs stay analog devices, and each routed net gets its extracted capacitance as a wire load.
Run by `make flow`; the flow bench fails when the committed file differs from what this writes.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from pontia import MeasurementError

PORTS = ("VDD", "VSS", "GAIN1", "GAIN0", "SW1", "SW1B", "SW2", "SW2B", "SW3", "SW3B")
SUPPLIES = ("VDD", "VSS")
RESULTS = "build/flow/results/ihp-sg13g2/gain_decoder/base"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TARGET = "cells/gain_decoder.spice"

PULL_DOWNS = """\
* PIN PULL-DOWNS
xpd1 GAIN1 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; 1.4 to 3.8 uA at VDD over corners
xpd0 GAIN0 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; same as xpd1
"""

INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w*)\s*\)")


def kit_pins(text):
    """Return {cell: [pin, ...]} from the .subckt lines of the kit's SPICE library."""
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise MeasurementError("the kit's SPICE library holds no .subckt")
    return pins


def read_verilog(text):
    """Return the module's ports and its instances as (cell, name, {pin: net}) from a flat netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    if "\\" in text:
        raise MeasurementError("the netlist has an escaped name, which this reader does not take")
    header = re.search(r"\bmodule\s+gain_decoder\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not header:
        raise MeasurementError("no module gain_decoder in the netlist")
    ports = [name.strip() for name in header.group(1).split(",") if name.strip()]

    instances = []
    for statement in header.group(2).split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in ("input", "output", "inout", "wire", "assign"):
            if statement.startswith("assign"):
                raise MeasurementError(f"the netlist has an assign, which no cell carries: {statement[:60]!r}")
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise MeasurementError(f"unparsed statement in the netlist: {statement[:60]!r}")
        cell, name, body = match.groups()
        connections = dict(CONNECTION.findall(body))
        if not connections:
            raise MeasurementError(f"instance {name} has no named connection")
        instances.append((cell, name, connections))
    if not instances:
        raise MeasurementError("the netlist has no instance")
    return ports, instances


def read_spef(text):
    """Return {net: total capacitance in F} from the D_NET lines of a SPEF in pF."""
    if not re.search(r"^\*C_UNIT\s+1\s+PF\s*$", text, re.M):
        raise MeasurementError("the SPEF does not give capacitance in pF")
    names = {}
    in_map = False
    loads = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            in_map = False
            continue
        if fields[0] == "*NAME_MAP":
            in_map = True
            continue
        if in_map and len(fields) == 2 and fields[0].startswith("*"):
            names[fields[0]] = fields[1]
            continue
        in_map = False
        if fields[0] == "*D_NET":
            if len(fields) != 3:
                raise MeasurementError(f"unparsed D_NET line: {line.strip()!r}")
            net = names.get(fields[1], fields[1])
            try:
                loads[net] = float(fields[2]) * 1e-12
            except ValueError:
                raise MeasurementError(f"unparsed D_NET line: {line.strip()!r}") from None
    if not loads:
        raise MeasurementError("the SPEF has no D_NET")
    return loads


def spice_text(verilog, spef, kit):
    ports, instances = read_verilog(verilog)
    if sorted(ports) != sorted(name for name in PORTS if name not in SUPPLIES):
        raise MeasurementError(f"the netlist's ports {ports} are not the decoder's")
    pins = kit_pins(kit)
    loads = read_spef(spef)

    lines = [f".subckt gain_decoder {' '.join(PORTS)}", "", PULL_DOWNS, "* ROUTED CELLS"]
    nets = set()
    for cell, name, connections in instances:
        if cell not in pins:
            raise MeasurementError(f"cell {cell} of instance {name} is not in the kit's SPICE library")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif connections.get(pin):
                nodes.append(connections[pin])
                nets.add(connections[pin])
            else:
                raise MeasurementError(f"pin {pin} of instance {name} ({cell}) is not connected")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise MeasurementError(f"instance {name} ({cell}) connects pins the kit's cell lacks: {sorted(unknown)}")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    missing = sorted(nets - set(loads))
    if missing:
        raise MeasurementError(f"nets with no extracted capacitance: {missing}")

    lines += ["", "* WIRE LOADS", "* Extracted by the flow from the routed layout, each net's total to VSS"]
    for net in sorted(nets):
        lines.append(f"cw_{net} {net} VSS {loads[net] * 1e15:.2f}f")
    lines += ["", ".ends"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", default=RESULTS, help="the flow's results folder")
    parser.add_argument("--output", default=TARGET)
    args = parser.parse_args(argv)

    results = Path(args.results)
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_SPICE
    try:
        texts = []
        for path in (results / "6_final.v", results / "6_final.spef", kit):
            if not path.is_file():
                raise MeasurementError(f"{path}: no such file")
            texts.append(path.read_text())
        text = spice_text(*texts)
    except MeasurementError as error:
        print(f"decoder_netlist: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
