"""Block simulations for the model: decks from benches/model/, run by ngspice."""

import re
import subprocess
from pathlib import Path

import numpy as np

from marfold_measure import raw

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BlockError(RuntimeError):
    pass


def run(template, folder, name, **fields):
    """Fill a deck of benches/model/ and run it in folder; returns the log text."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    text = text.replace("@NAME@", name)
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise BlockError(f"{template}: unfilled fields {leftover}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|fatal|simulation\(s\) aborted|doanalyses", log, re.I | re.M):
        raise BlockError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def printed(log, name):
    """A value printed as 'name = number' in an ngspice log; fails when it is missing."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise BlockError(f"{name} was not printed")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BlockError(f"{name} is not a number: {match.group(1)}") from None
    if not np.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


def subcircuit(netlist_text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in netlist_text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise BlockError(f"subcircuit {name} is not in the netlist")


# terminals of the primitive devices that a netlist may hold besides subcircuit calls
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4, "q": 3, "e": 4, "g": 4}


def flatten(netlist_text, name):
    """Instance lines of one subcircuit, lower case, with the netlist's own subcircuits expanded.

    Inner nets and instances are named by their path as ngspice names them
    (xlimiter.level), and the nets on the ports by the caller's net.
    """
    ports = {}
    for line in netlist_text.replace("\n+", " ").splitlines():
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if name.lower() not in ports:
        raise BlockError(f"subcircuit {name} is not in the netlist")

    def expand(cell, nets, path, depth):
        if depth > 20:
            raise BlockError(f"subcircuit {cell} calls itself")
        rename = lambda net: nets.get(net, net if net in ("0", "gnd") else path + net)
        lines = []
        for line in subcircuit(netlist_text, cell):
            words = line.lower().split()
            if words[0][0] in "*.$":
                continue
            if words[0][0] == "x":
                count = len([word for word in words[1:] if "=" not in word])
                terminals, model = words[1:count], words[count]
            else:
                count = TERMINALS.get(words[0][0], 0) + 1
                terminals, model = words[1:count], None
            if model in ports:
                if len(terminals) != len(ports[model]):
                    raise BlockError(f"{path}{words[0]} has {len(terminals)} nodes for the {len(ports[model])} ports of {model}")
                inner = dict(zip(ports[model], [rename(net) for net in terminals]))
                lines += expand(model, inner, f"{path}{words[0]}.", depth + 1)
            else:
                lines.append(" ".join([path + words[0]] + [rename(net) for net in terminals] + words[count:]))
        return lines

    return expand(name.lower(), {}, "", 0)


def resistor_network(instances, start, end="gnd", tag="r"):
    """Deck lines of every res_high_po instance reachable from net start without passing end or ground.

    Series and parallel units alike are collected. Nets are renamed for the deck: start
    becomes tag, end tag_end (or 0 for ground), inner nets tag_1, tag_2 and so on.
    """
    start, end = start.lower(), end.lower()
    grounds = {"0", "gnd", end}
    resistors = [line.split() for line in instances if "res_high_po" in line.lower()]
    found, reached, nets, frontier = {}, False, {start}, [start]
    while frontier:
        net = frontier.pop()
        for index, words in enumerate(resistors):
            ends = [words[1].lower(), words[2].lower()]
            if net not in ends or index in found:
                continue
            found[index] = words
            for other in ends:
                if other in grounds:
                    reached = reached or other == end
                elif other not in nets:
                    nets.add(other)
                    frontier.append(other)
    if not found:
        raise BlockError(f"no resistor at net {start}")
    if not reached:
        raise BlockError(f"resistor network from {start} does not reach {end}")

    names = {start: tag, end: "0" if end in ("0", "gnd") else f"{tag}_end", "0": "0", "gnd": "0"}
    for index, net in enumerate(sorted(nets - {start}), 1):
        names[net] = f"{tag}_{index}"
    return [" ".join([f"x{tag}{index}", names[words[1].lower()], names[words[2].lower()], "0"] + words[4:])
            for index, words in enumerate(found.values(), 1)]


def net_named(instances, *candidates):
    """The first of candidates that is a net of instances, for names that differ between schematic and extraction."""
    nets = {word.lower() for line in instances for word in line.split()[1:] if "=" not in word}
    for candidate in candidates:
        if candidate.lower() in nets:
            return candidate.lower()
    raise BlockError(f"none of the nets {', '.join(candidates)} is in the core")


def sense_sweep(path, window=1e-3, start=4.5e-3, levels=(1.71, 1.5, 1.25, 1.0, 0.75, 0.5, 0.25, 0.0)):
    """Columns of the sense fixture, cut into one sweep per forced VOUT."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as problem:
        raise BlockError(f"{path}: {problem}") from None
    if data.ndim != 2 or data.shape[1] != 14:
        raise BlockError(f"{path}: expected 7 columns of time and value")
    time = data[:, 0]
    columns = {name: data[:, 2 * index + 1] for index, name in
               enumerate(["current", "sense", "fold", "level", "threshold", "blank", "output"])}
    sweeps = []
    for index, vout in enumerate(levels):
        begin = start + index * window
        keep = (time > begin + 0.03e-3) & (time < begin + window - 0.03e-3)
        if keep.sum() < 20:
            raise BlockError(f"{path}: window at VOUT {vout} V has too few points")
        sweep = {name: values[keep] for name, values in columns.items()}
        if np.max(sweep["blank"]) > 0.5:
            raise BlockError(f"{path}: fold blanking still on at VOUT {vout} V")
        if np.max(np.abs(sweep["output"] - vout)) > 1e-3:
            raise BlockError(f"{path}: VOUT is not at {vout} V in its window")
        sweep["vout"] = vout
        sweeps.append(sweep)
    return sweeps


def nodeset(raw_path, out_path):
    """.nodeset lines for every circuit node of an operating point written by ngspice."""
    vectors = raw.last(raw_path)
    lines = []
    for key, values in vectors.items():
        if "#" in key or key.startswith("i(") or "@" in key:
            continue
        node = key[2:-1] if key.startswith("v(") else key
        lines.append(f".nodeset v({node})={values[0].real:.10g}")
        if node == "fb":
            lines.append(f".nodeset v(fbd)={values[0].real:.10g}")
    if not lines:
        raise BlockError(f"{raw_path}: no node voltages")
    Path(out_path).write_text("\n".join(lines) + "\n")
    return {key: values[0].real for key, values in vectors.items()}


def ac_blocks(path):
    """Frequency and the complex node voltages of the opened loop."""
    vectors = raw.last(path)
    names = ["forward", "returned", "drive", "gate", "output"]
    try:
        data = {name: vectors.get(f"v({name})", vectors.get(name)) for name in names}
    except AttributeError:
        raise BlockError(f"{path}: unreadable") from None
    missing = [name for name, values in data.items() if values is None]
    if missing or "frequency" not in vectors:
        raise BlockError(f"{path}: missing vectors {missing}")
    data["frequency"] = vectors["frequency"].real
    return data


def noise_density(path):
    vectors = raw.last(path)
    if "inoise_spectrum" not in vectors or "frequency" not in vectors:
        raise BlockError(f"{path}: no input noise spectrum")
    density = vectors["inoise_spectrum"].real
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise BlockError(f"{path}: input noise is not positive everywhere")
    return vectors["frequency"].real, density
