# SPDX-License-Identifier: Apache-2.0
import math
from dataclasses import dataclass

import numpy as np

from pontia import MeasurementError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
INJECT = "Vloop_inject"
SHUNT = "Iloop_inject"
SENSE = "Vloop_sense"


class NetlistError(ValueError):
    """A netlist that a loop cannot be broken in as asked."""


@dataclass(frozen=True)
class LoopBreak:
    voltage: str
    current: str
    probe: str
    gate: str
    moved: tuple


# NETLIST TRANSFORM

def split_comment(line):
    cut = len(line)
    for mark in (";", " $", "\t$"):
        index = line.find(mark)
        if 0 <= index < cut:
            cut = index
    return line[:cut], line[cut:]


def statements(lines, begin, end):
    """Element statements between two line indices, as {first line: (last line, tokens)}.

    Continuation lines are joined. Statements inside a nested .subckt are left out, as they belong to
    another definition.
    """
    found = {}
    depth = 0
    current = None
    for index in range(begin, end):
        code = split_comment(lines[index])[0].strip()
        if not code or code.startswith("*"):
            continue
        word = code.split()[0].lower()
        if code.startswith("+"):
            if current is not None:
                found[current] = (index, found[current][1] + code[1:].split())
            continue
        current = None
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0 and not code.startswith("."):
            found[index] = (index, code.split())
            current = index
    return found


def subckt_span(lines, name):
    """Index of the .subckt line of name and of its .ends."""
    spans = []
    depth = 0
    begin = None
    for index, line in enumerate(lines):
        tokens = split_comment(line)[0].split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            if depth == 0 and len(tokens) > 1 and tokens[1].lower() == name.lower():
                begin = index
            depth += 1
        elif word == ".ends":
            depth -= 1
            if depth == 0 and begin is not None:
                spans.append((begin, index))
                begin = None
    if not spans:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    if len(spans) > 1:
        raise NetlistError(f"subcircuit {name} is defined {len(spans)} times")
    return spans[0]


def node_words(tokens):
    """Lower-case nodes of an element statement, or of a .subckt line without its first word."""
    words = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        words.append(token.lower())
    return words


def break_loop(text, subckt, net, pins=()):
    """Open the loop of subckt at net and add a Tian probe there.

    The gates of the kit's MOS devices on net move to a new net, or else the element pins listed in pins,
    each as (element name, node position counted from 1). Net keeps its driver. The probe runs from net
    through the 0 V sense source to its own node, which takes the shunt current, and on through the
    injecting source to the new net. The voltages to read are those of the probe's two nodes, as net
    itself may be a port that takes the parent's name in ngspice.
    """
    lines = text.splitlines()
    begin, end = subckt_span(lines, subckt)
    body = statements(lines, begin + 1, end)
    ports = node_words(split_comment(lines[begin])[0].split()[1:])

    # Names in use
    key = net.lower()
    used = set(ports)
    for _, tokens in body.values():
        used.update(node_words(tokens))
    if key not in used:
        raise NetlistError(f"subcircuit {subckt} has no net {net}")

    gate = f"{net}_loopgate"
    probe = f"{net}_loopprobe"
    for taken in (gate.lower(), probe.lower()):
        if taken in used:
            raise NetlistError(f"subcircuit {subckt} already has a net {taken}")
    names = {tokens[0].lower(): first for first, (_, tokens) in body.items()}
    for element in (INJECT, SHUNT, SENSE):
        if element.lower() in names:
            raise NetlistError(f"subcircuit {subckt} already has an element {element}")

    # Pins to move
    moves = {}
    if pins:
        for name, position in pins:
            if name.lower() not in names:
                raise NetlistError(f"subcircuit {subckt} has no element {name}")
            first = names[name.lower()]
            nodes = node_words(body[first][1])
            if not 1 <= position <= len(nodes) or nodes[position - 1] != key:
                raise NetlistError(f"node {position} of {name} in {subckt} is not {net}")
            moves.setdefault(first, []).append(position)
    else:
        for first, (_, tokens) in body.items():
            if len(tokens) > 5 and tokens[5].lower() in MOS_MODELS and tokens[2].lower() == key:
                moves[first] = [2]
    if not moves:
        raise NetlistError(f"no MOS gate on {net} in subcircuit {subckt}")

    # Rewritten text
    kept = []
    index = 0
    while index < len(lines):
        if index == end:
            kept.append(None)
        if index in moves:
            last, tokens = body[index]
            tokens = list(tokens)
            for position in moves[index]:
                tokens[position] = gate
            comment = split_comment(lines[index])[1].strip()
            kept.append(" ".join(tokens + ([comment] if comment else [])))
            index = last + 1
            continue
        kept.append(lines[index])
        index += 1

    def variant(voltage, current):
        probe_lines = [
            "* LOOP PROBE",
            f"{SENSE} {net} {probe} dc 0",
            f"{SHUNT} 0 {probe} dc 0 ac {current}",
            f"{INJECT} {probe} {gate} dc 0 ac {voltage}",
        ]
        at = kept.index(None)
        return "\n".join(kept[:at] + probe_lines + kept[at + 1:]) + "\n"

    moved = tuple(sorted(body[first][1][0] for first in moves))
    return LoopBreak(variant(1, 0), variant(0, 1), probe, gate, moved)


# RETURN RATIO

def complex_array(name, values):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or len(array) < 2:
        raise MeasurementError(f"{name} must be a list of at least 2 numbers")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite points")
    return array


def same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        raise MeasurementError("unequal lengths: " + ", ".join(f"{name} {size}" for name, size in lengths.items()))


def return_ratio(drive_voltage, gate_voltage, drive_current, gate_current):
    """Tian's return ratio T from the two runs at the break.

    The voltages come from the voltage injection, taken on the driving side and on the gates' side. The
    currents come from the current injection, each flowing out of the probe into that side. T is
    positive at low frequency for negative feedback, and 1 + T is the loop's characteristic factor.
    """
    arrays = {
        "drive_voltage": complex_array("drive_voltage", drive_voltage),
        "gate_voltage": complex_array("gate_voltage", gate_voltage),
        "drive_current": complex_array("drive_current", drive_current),
        "gate_current": complex_array("gate_current", gate_current),
    }
    same_length(**arrays)

    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -arrays["drive_voltage"] / arrays["gate_voltage"]
        current_ratio = arrays["drive_current"] / arrays["gate_current"]
        ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(ratio)):
        raise MeasurementError("return ratio is not finite at some point (a zero voltage or current at the break)")
    return ratio


# PHASE MARGIN

def crossings(frequency, ratio):
    """Every crossing of |T| = 1 as (frequency, phase margin in degrees).

    The margin is 180 degrees plus the phase of T. The phase is unwrapped along the sweep, on the branch
    that puts the first point in (-270, 90] degrees, so a loop with positive feedback at the start of
    the sweep reads a margin near 0 or below.
    """
    try:
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("frequency is not a list of numbers") from None
    if frequency.ndim != 1 or not np.all(np.isfinite(frequency)):
        raise MeasurementError("frequency must be a list of finite numbers")
    ratio = complex_array("ratio", ratio)
    same_length(frequency=frequency, ratio=ratio)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increasing")
    if np.any(ratio == 0):
        raise MeasurementError("ratio is zero at some point")

    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * math.ceil((phase[0] - 90) / 360)
    scale = np.log(frequency)

    found = []
    for k in range(len(gain)):
        if gain[k] == 0:
            found.append((float(frequency[k]), float(180 + phase[k])))
        elif k + 1 < len(gain) and gain[k] * gain[k + 1] < 0:
            share = gain[k] / (gain[k] - gain[k + 1])
            where = math.exp(scale[k] + share * (scale[k + 1] - scale[k]))
            found.append((where, float(180 + phase[k] + share * (phase[k + 1] - phase[k]))))
    if not found:
        raise MeasurementError(
            f"|T| does not cross 1 from {frequency[0]:g} to {frequency[-1]:g} Hz "
            f"(it lies between {gain.min():.2f} and {gain.max():.2f} dB)"
        )
    return found


def phase_margin(frequency, ratio):
    """Smallest phase margin over the crossings, as (margin in degrees, its frequency)."""
    where, margin = min(crossings(frequency, ratio), key=lambda crossing: crossing[1])
    return margin, where
