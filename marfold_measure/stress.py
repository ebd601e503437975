"""Largest voltage between any two terminals of any device over a transient.

The netlist is flattened from the testbench deck and its included cells. Every
kit device (an X instance of a subcircuit that the netlist does not define) and
every primitive element inside the project's subcircuits counts. The bench's own
top-level sources and loads do not.
"""

import argparse
import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import raw


class StressError(ValueError):
    pass


# Terminal count of the kit devices used here, by name prefix, the first match counting
KIT_TERMINALS = {
    "sky130_fd_pr__res_generic_po": 2,
    "sky130_fd_pr__pfet_": 4,
    "sky130_fd_pr__nfet_": 4,
    "sky130_fd_pr__res_": 3,
    "sky130_fd_pr__cap_mim_": 2,
    "sky130_fd_pr__pnp_": 3,
    "sky130_fd_pr__npn_": 4,
}
PRIMITIVE_TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4, "q": 3}
GROUND = {"0", "gnd!"}


def _lines(path, seen=()):
    """Logical lines of a netlist, includes resolved, comments and continuations folded."""
    path = Path(path)
    if not path.exists():
        raise StressError(f"{path} is missing")
    text = path.read_text(errors="replace")
    joined = []
    for line in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", line).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    for line in joined:
        match = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = match[1]
            target = Path(name) if os.path.isabs(name) else path.parent / name
            # Kit model files are left out: their devices are the leaves here.
            if os.path.isabs(name) or target in seen:
                continue
            yield from _lines(target, (*seen, path))
        else:
            yield line


def parse(path):
    """(top-level lines, {subcircuit name: (ports, lines)}) of a deck, outside .control blocks."""
    top, subcircuits, stack, control = [], {}, [], False
    for line in _lines(path):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".subckt":
            words = line.split()
            if len(words) < 2:
                raise StressError(f"unreadable line: {line}")
            ports = [port.lower() for port in words[2:] if "=" not in port and port.lower() != "params:"]
            stack.append((words[1].lower(), ports, []))
        elif word == ".ends":
            if not stack:
                raise StressError(".ends without .subckt")
            name, ports, body = stack.pop()
            subcircuits[name] = (ports, body)
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    if stack:
        raise StressError(f"subcircuit {stack[-1][0]} has no .ends")
    return top, subcircuits


def _positional(line):
    words = line.split()
    kept = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        kept.append(word.lower())
    return words[0].lower(), kept


def devices(path):
    """[(device path, [flattened node of each terminal])] for every device inside the project's cells."""
    top, subcircuits = parse(path)
    found = []

    def expand(lines, mapping, prefix, inside):
        for line in lines:
            if line.startswith("."):
                continue
            name, words = _positional(line)
            kind = name[0]
            if kind == "x":
                if len(words) < 2:
                    raise StressError(f"unreadable instance: {line}")
                cell, nodes = words[-1], words[:-1]
                if cell in subcircuits:
                    ports, body = subcircuits[cell]
                    if len(ports) != len(nodes):
                        raise StressError(f"{prefix}{name} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
                    inner = dict(zip(ports, (flat(node, mapping, prefix) for node in nodes)))
                    expand(body, inner, f"{prefix}{name}.", True)
                    continue
                count = next((count for start, count in KIT_TERMINALS.items() if cell.startswith(start)), None)
                if count is None:
                    raise StressError(f"{prefix}{name} is an instance of {cell}, which is neither defined nor a known kit device")
                if len(nodes) < count:
                    raise StressError(f"{prefix}{name} has {len(nodes)} nodes, and {cell} has {count} terminals")
                found.append((f"{prefix}{name}", [flat(node, mapping, prefix) for node in nodes[:count]]))
            elif inside and kind in PRIMITIVE_TERMINALS:
                count = PRIMITIVE_TERMINALS[kind]
                if len(words) < count:
                    raise StressError(f"unreadable element: {line}")
                found.append((f"{prefix}{name}", [flat(node, mapping, prefix) for node in words[:count]]))
            elif inside and kind in "vibegfh":
                raise StressError(f"{prefix}{name} is a source inside a cell; the product has none")

    expand(top, {}, "", False)
    if not found:
        raise StressError("the netlist holds no device inside a cell")
    return found


def flat(node, mapping, prefix):
    node = node.lower()
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return f"{prefix}{node}"


def voltage(vectors, node, length):
    if node == "0":
        return np.zeros(length)
    for key in (f"v({node})", node):
        if key in vectors:
            return np.real(vectors[key])
    raise StressError(f"node {node} was not saved")


def worst(netlist, waveform):
    """(volts, device, terminal pair, time) of the largest terminal-to-terminal voltage."""
    vectors = raw.last(waveform)
    time = vectors.get("time")
    if time is None or len(time) < 2:
        raise StressError(f"{waveform} holds no transient")
    best = (-1.0, "", "", 0.0)
    for device, nodes in devices(netlist):
        waves = {node: voltage(vectors, node, len(time)) for node in dict.fromkeys(nodes)}
        for (first, one), (second, other) in itertools.combinations(waves.items(), 2):
            gap = np.abs(one - other)
            index = int(np.argmax(gap))
            if gap[index] > best[0]:
                best = (float(gap[index]), device, f"{first} to {second}", float(time[index]))
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m marfold_measure.stress")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--deck", default="run.sp", help="the deck in the folder, with its included cells")
    parser.add_argument("--expect", type=int, required=True, help="number of transient runs the deck writes")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        runs = sorted(folder.glob("stress_*.raw"))
        if len(runs) != args.expect:
            raise StressError(f"{len(runs)} waveform files found in {folder}, {args.expect} expected")
        results = [(path.name, worst(folder / args.deck, path)) for path in runs]
    except (StressError, raw.RawError, OSError) as error:
        print(f"stress not measured: {error}", file=sys.stderr)
        return 1
    for name, (volts, device, pair, when) in results:
        print(f"{name}: {volts:.4f} V across {device} ({pair}) at {when * 1e3:.4f} ms")
    print(f"stress_v = {max(volts for _, (volts, *_) in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
