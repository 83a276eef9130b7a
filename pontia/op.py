# SPDX-License-Identifier: Apache-2.0
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pontia import MeasurementError, format_figure
from pontia.loopgain import MOS_MODELS, NetlistError, node_words, statements, subckt_span
from pontia.stability import SimulationError, environment

BODY = "benches/op.sp"
FIXTURE = ("benches/receiver.inc", "benches/pins_static.inc")
SCHEMATIC = "cells/tia_input.spice"
CELL = "tia_input"
INSTANCE = "xrx.xtia"
MARKER = "* INPUT STAGE DEVICES"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Finger:
    name: str
    model: str


# INPUT STAGE FIGURES

# Each figure is a margin (the smallest over the device's fingers) or a current (their sum).
PROBES = {
    "mn1a_ua": ("XMN1A", "current"),
    "mn1b_ua": ("XMN1B", "current"),
    "margin_mn1a_mv": ("XMN1A", "margin"),
    "margin_mn1b_mv": ("XMN1B", "margin"),
    "margin_mf_mv": ("XMF", "margin"),
    "margin_mp2a_mv": ("XMP2A", "margin"),
    "margin_mp2b_mv": ("XMP2B", "margin"),
    "margin_tail_mv": ("XMPT", "margin"),
    "margin_mla_mv": ("XMLA", "margin"),
    "margin_mlb_mv": ("XMLB", "margin"),
    "margin_shift_mv": ("XMFA", "margin"),
    "margin_shift_source_mv": ("XMPFS", "margin"),
}
PAIR_MARGINS = ("margin_mp2a_mv", "margin_mp2b_mv", "margin_tail_mv", "margin_mla_mv", "margin_mlb_mv",
                "margin_shift_mv", "margin_shift_source_mv")


# NETLISTS

def mos_statements(text, cell):
    """Kit MOS statements of cell as (name, model, drain, gate, source), nets in lower case."""
    lines = text.splitlines()
    begin, end = subckt_span(lines, cell)
    found = []
    for _, tokens in statements(lines, begin + 1, end).values():
        nodes = node_words(tokens)
        if len(nodes) >= 5 and nodes[4] in MOS_MODELS:
            found.append((tokens[0], nodes[4], nodes[0], nodes[1], nodes[2]))
    return found


def schematic_device(text, cell, name):
    """The MOS device name of cell in a schematic, refused if another device has the same terminals."""
    devices = mos_statements(text, cell)
    matches = [device for device in devices if device[0].lower() == name.lower()]
    if not matches:
        raise NetlistError(f"no MOS device {name} in subcircuit {cell} of the schematic")
    device = Device(*matches[0])
    for other in devices:
        if other[0].lower() != name.lower() and matched(device, other):
            raise NetlistError(f"{name} and {other[0]} of {cell} have the same terminals, so their fingers "
                               f"cannot be told apart")
    return device


def matched(device, statement):
    """Whether statement has the model and terminals of device, its drain and source either way round."""
    _, model, drain, gate, source = statement
    ends = {(device.drain.lower(), device.source.lower()), (device.source.lower(), device.drain.lower())}
    return model == device.model and gate == device.gate.lower() and (drain, source) in ends


def find_fingers(text, cell, device):
    """Every MOS instance of cell whose drain, gate and source are those of device."""
    fingers = []
    for statement in mos_statements(text, cell):
        if not matched(device, statement):
            continue
        if not statement[0].lower().startswith("x"):
            raise NetlistError(f"{statement[0]} in {cell} is a finger of {device.name} but no subcircuit "
                               f"instance of {device.model}, so it cannot be probed")
        fingers.append(Finger(statement[0], device.model))
    if not fingers:
        raise NetlistError(f"no MOS instance in {cell} has the terminals of {device.name} ({device.model}, "
                           f"d={device.drain} g={device.gate} s={device.source})")
    return fingers


# PROBES

def probe(instance, finger, quantity):
    return f"@n.{instance}.{finger.name.lower()}.n{finger.model}[{quantity}]"


def probe_lines(instance, fingers):
    """ngspice lines that echo each finger's margin in mV and drain current in uA, numbered from 1."""
    lines = []
    for number, finger in enumerate(fingers, start=1):
        vds, vdss, ids = (probe(instance, finger, quantity) for quantity in ("vds", "vdss", "ids"))
        lines += [
            f"let finger_{number}_margin = (abs({vds}) - abs({vdss}))*1e3",
            f"let finger_{number}_current = {ids}*1e6",
            f'echo "finger {number} = $&finger_{number}_margin $&finger_{number}_current"',
        ]
    return lines


def read_fingers(log, count):
    """Margin and current of fingers 1 to count from the run's log."""
    values = {}
    for line in log.splitlines():
        found = re.match(r"finger (\d+) = (.*)$", line.strip())
        if not found:
            continue
        number = int(found.group(1))
        fields = found.group(2).split()
        try:
            pair = tuple(float(field) for field in fields)
        except ValueError:
            pair = ()
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise MeasurementError(f"finger {number}: no margin and current in {found.group(2).strip()!r}")
        if number in values:
            raise MeasurementError(f"finger {number} is printed twice")
        values[number] = pair
    missing = [number for number in range(1, count + 1) if number not in values]
    if missing:
        raise MeasurementError(f"{len(missing)} of {count} fingers printed no margin, the first is {missing[0]}")
    extra = sorted(set(values) - set(range(1, count + 1)))
    if extra:
        raise MeasurementError(f"finger {extra[0]} was printed but never probed")
    return values


def smallest_margin(margins):
    margins = list(margins)
    if not margins:
        raise MeasurementError("no finger to take a margin from")
    return min(margins)


def total_current(currents):
    currents = list(currents)
    if not currents:
        raise MeasurementError("no finger to take a current from")
    return sum(currents)


def device_figures(fingers, values):
    """Input stage figures from {device: fingers} and {finger number: (margin, current)}.

    Fingers are numbered as probe_lines numbers them, device after device.
    """
    numbered = {}
    number = 1
    for name, device_fingers in fingers.items():
        numbered[name] = list(range(number, number + len(device_fingers)))
        number += len(device_fingers)

    # The kit's model gives ids, |vds| and vdss alike whichever way round a finger is written (the two
    # fingers of MN1A read the same on the extracted stage), so currents add without a sign.
    figures = {}
    for figure, (name, quantity) in PROBES.items():
        readings = [values[number] for number in numbered[name]]
        if quantity == "margin":
            figures[figure] = smallest_margin(margin for margin, _ in readings)
        else:
            figures[figure] = total_current(current for _, current in readings)
    figures["pair_margin_mv"] = min(figures[name] for name in PAIR_MARGINS)
    return figures


# DECK AND RUN

def deck_figure_names(body):
    return re.findall(r'^\s*echo\s+"(\w+) = \$&', body, re.MULTILINE)


def deck_text(body, includes, probes):
    """The body's title, the includes, then the body with the probes after its input stage comment."""
    lines = body.splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip() == MARKER]
    if len(marks) != 1:
        raise SimulationError(f"{BODY} must hold the line '{MARKER}' once, it holds it {len(marks)} times")
    at = marks[0] + 1
    while at < len(lines) and lines[at].startswith("*"):
        at += 1
    text = [lines[0]] + [f'.include "{path}"' for path in includes] + lines[1:at] + probes + lines[at:]
    return "\n".join(text) + "\n"


def read_deck_figures(log, names):
    values = {}
    for line in log.splitlines():
        found = re.match(r"(\w+) = (.*)$", line.strip())
        if not found or found.group(1) not in names:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{name}: not a number: {text.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number")
        if name in values:
            raise MeasurementError(f"{name} is printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"the deck printed no {missing[0]}" + (f" and {len(missing) - 1} more figures"
                                                                          if len(missing) > 1 else ""))
    return values


def simulate(directory, text, stem="op"):
    """Run the deck in directory and return what ngspice wrote to its standard output."""
    deck = Path(directory) / f"{stem}.sp"
    log = Path(directory) / f"{stem}.log"
    messages = Path(directory) / f"{stem}.err"
    deck.write_text(text)

    # ngspice buffers its output but not its notes, which would land inside figure lines in one file.
    with open(log, "w") as output, open(messages, "w") as notes:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output, stderr=notes)
    output = log.read_text(errors="replace")
    errors = [line.strip() for line in (output + "\n" + messages.read_text(errors="replace")).splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({detail}), see {log} and {messages}")
    return output


def run_bench(header, netlist, directory, root):
    inputs = [root / BODY, root / SCHEMATIC] + [root / name for name in FIXTURE]
    for path in inputs:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    body = (root / BODY).read_text()
    schematic = (root / SCHEMATIC).read_text()
    text = netlist.read_text()

    fingers = {}
    for name in dict.fromkeys(name for name, _ in PROBES.values()):
        fingers[name] = find_fingers(text, CELL, schematic_device(schematic, CELL, name))
    flat = [finger for device_fingers in fingers.values() for finger in device_fingers]
    includes = [header, netlist] + [root / name for name in FIXTURE]
    log = simulate(directory, deck_text(body, includes, probe_lines(INSTANCE, flat)))

    figures = read_deck_figures(log, deck_figure_names(body))
    figures.update(device_figures(fingers, read_fingers(log, len(flat))))
    return figures, fingers


def main():
    try:
        header, netlist, directory = environment()
        figures, fingers = run_bench(header, netlist, directory, Path.cwd())
        lines = [format_figure(name, value) for name, value in figures.items()]
    except (NetlistError, MeasurementError, SimulationError, OSError) as error:
        print(f"op: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    counts = ", ".join(f"{name} {len(device_fingers)}" for name, device_fingers in fingers.items())
    print(f"op: fingers found in {CELL}: {counts}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
