#!/usr/bin/env python3
# ==============================================================================
# gate_ohm.py  M1's gate and source resistance from a simulated netlist
# ==============================================================================
# usage: python3 layout/gate_ohm.py NETLIST SHOW [INSTANCE]
#
# NETLIST is the cells file that a bench simulates (schematic or extracted,
# with or without routing resistors). SHOW is ngspice's "show n : rg" at the
# bench's operating point, which gives every MOS model's own gate resistance.
# INSTANCE is the lna_core instance's path in the bench (default xdut.xcore).
#
# M1's fingers are the sg13_lv_nmos devices of lna_core with their gate on
# net gate and one diffusion on net rf_s. The gate resistance is taken from
# the DC block's plates, all shorted, through the gate net's resistors and
# each finger's model resistance to one common inner gate. The source
# resistance runs from the rf_s port through the rf_s net's resistors to all
# finger sources shorted. Pieces of a net (NET__*) count as that net.
#
# Prints m1_fingers, m1_gate_ohm and m1_source_ohm. Exit 2 when a file is
# missing, holds no lna_core or no M1 finger, or a finger has no model value.
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

CELL   = "lna_core"
DEVICE = "sg13_lv_nmos"
GATE   = "gate"
SOURCE = "rf_s"
INPUT  = "rf_in"


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def base(node):
    return node.split("__")[0].lower()


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def read_cell(text, cell=CELL):
    """Element lines of one subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            body = []
            continue
        if body is not None:
            if words[0].lower() == ".ends":
                return body
            body.append(words)
    raise NetlistError(f"no subcircuit {cell}")


def parse(body):
    resistors, fingers, plates = [], [], []
    for words in body:
        name = words[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        if name.startswith("r") and len(positional) >= 3:
            resistors.append((positional[0], positional[1], spice_number(positional[2])))
        elif name.startswith("x") and len(positional) >= 5 and positional[4].lower() == DEVICE:
            # extraction may give either diffusion as the drain
            drain, gate, source = positional[:3]
            if base(drain) == SOURCE:
                drain, source = source, drain
            if base(gate) == GATE and base(source) == SOURCE:
                fingers.append((name, gate, source))
        elif name.startswith("x") and len(positional) >= 3 and positional[2].lower() == "cap_cmim":
            top, bottom = positional[:2]
            if base(top) == INPUT and base(bottom) == GATE:
                plates.append(bottom)
    if not fingers:
        raise NetlistError("no M1 finger (gate on gate, source on rf_s)")
    if not plates:
        raise NetlistError("no DC block from rf_in to gate")
    return resistors, fingers, plates


# ------------------------------------------------------------------------------
# Model gate resistance from "show n : rg"
# ------------------------------------------------------------------------------
def read_show(text, instance):
    """Model rg, as printed, of each device under the instance path."""
    prefix = f"n.{instance}.".lower()
    values = {}
    names = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] == "rg" and names is not None:
            for name, value in zip(names, words[1:]):
                name = name.lower()
                if not name.startswith(prefix):
                    continue
                rest = name[len(prefix):]
                # ngspice cuts long names; the instance must end inside them
                if "." not in rest:
                    raise NetlistError(f"device name cut short in show: {name}")
                values[rest.split(".")[0]] = value
            names = None
    return values


# ------------------------------------------------------------------------------
# Resistance between two node sets
# ------------------------------------------------------------------------------
def resistance(edges, sources, sinks):
    """edges: (node, node, ohm); the source nodes joined, the sink nodes joined."""
    if sources & sinks:
        return 0.0
    source, sink = "\0source", "\0sink"

    def merged(node):
        return source if node in sources else sink if node in sinks else node

    index = {source: 0, sink: 1}
    branches = []
    for a, b, ohm in edges:
        if not ohm > 0:
            raise NetlistError(f"resistor of {ohm} ohm between {a} and {b}")
        a, b = merged(a), merged(b)
        if a == b:
            continue
        for node in (a, b):
            index.setdefault(node, len(index))
        branches.append((index[a], index[b], 1.0 / ohm))

    matrix = np.zeros((len(index), len(index)))
    for i, j, g in branches:
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g

    # sink at 0 V, 1 A into the source
    reduced = np.delete(np.delete(matrix, 1, 0), 1, 1)
    current = np.zeros(len(index) - 1)
    current[0] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise NetlistError("the network does not join the sources to the sinks")
    if not np.isfinite(voltage[0]) or voltage[0] > 1e9:
        raise NetlistError("the network does not join the sources to the sinks")
    return float(voltage[0])


def gate_and_source(netlist_text, show_text, instance="xdut.xcore"):
    resistors, fingers, plates = parse(read_cell(netlist_text))
    model = read_show(show_text, instance)

    inner = "\0inner"
    gate_edges = [(a, b, r) for a, b, r in resistors if base(a) == GATE and base(b) == GATE]
    for name, gate, _ in fingers:
        try:
            gate_edges.append((gate, inner, float(model[name])))
        except (KeyError, ValueError):
            raise NetlistError(f"no model rg for {name} in show")
    gate_ohm = resistance(gate_edges, set(plates), {inner})

    # the port is the rf_s node itself, where the label puts it
    source_edges = [(a, b, r) for a, b, r in resistors if base(a) == SOURCE and base(b) == SOURCE]
    source_ohm = resistance(source_edges, {SOURCE}, {source for _, _, source in fingers})
    return len(fingers), gate_ohm, source_ohm


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: gate_ohm.py NETLIST SHOW [INSTANCE]", file=sys.stderr)
        return 2
    instance = argv[2] if len(argv) == 3 else "xdut.xcore"
    try:
        texts = [Path(path).read_text() for path in argv[:2]]
        count, gate_ohm, source_ohm = gate_and_source(texts[0], texts[1], instance)
    except (OSError, NetlistError, ValueError) as error:
        print(f"gate_ohm.py: {error}", file=sys.stderr)
        return 2
    print(f"m1_fingers = {count}")
    print(f"m1_gate_ohm = {gate_ohm:.6g}")
    print(f"m1_source_ohm = {source_ohm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
