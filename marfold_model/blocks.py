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
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise BlockError(f"subcircuit {name} is not in the netlist")


def resistor_chain(instances, start, end="GND"):
    """The res_high_po instances in series from net start to net end, through unnamed nets."""
    resistors = [line.split() for line in instances if "res_high_po" in line]
    chain, net, used = [], start, set()
    while net != end:
        found = [words for words in resistors if net in words[1:3] and words[0] not in used]
        if len(found) != 1:
            raise BlockError(f"no single resistor continues the chain at net {net}")
        words = found[0]
        used.add(words[0])
        chain.append(" ".join(words))
        net = words[2] if words[1] == net else words[1]
        if len(chain) > 200:
            raise BlockError(f"resistor chain from {start} does not end")
    return chain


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
