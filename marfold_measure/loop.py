"""Loop gain and phase margin from Tian's probe.

A testbench breaks the loop with a 0 V source from the return node A (its minus
terminal) to the forward node B (its plus terminal) and a current source into A,
and runs two AC analyses: voltage injection (1 V in the source, no current) and
current injection (1 A into A, no voltage). For each operating point it writes
tian_NAME_v.raw and tian_NAME_i.raw with the vectors probe_return = v(A),
probe_forward = v(B) and probe_current = i(source).

With Tv = -v(A)/v(B) from the first run and Ti = i_return/i_forward from the
second, where i_forward = -i(source) flows into the forward network and
i_return = 1 - i_forward into the return network, the loop gain is
T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, as arranged by
Tian). T is positive at low frequency in a negative feedback loop.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import raw


class LoopError(ValueError):
    pass


def _vector(run, name):
    """ngspice writes a vector made by let as v(name) or i(name), after its type."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in run:
            return run[key]
    raise LoopError(f"probe vector {name} was not written")


def loop_gain(voltage_run, current_run):
    """T(f) from the vectors of the two runs."""
    return_v, forward_v = _vector(voltage_run, "probe_return"), _vector(voltage_run, "probe_forward")
    current = _vector(current_run, "probe_current")
    if len(return_v) != len(current):
        raise LoopError("the two runs have different frequency points")
    if np.any(forward_v == 0):
        raise LoopError("the forward node has no signal in the voltage run")
    tv = -return_v / forward_v
    forward_i = -current
    if np.any(forward_i == 0):
        raise LoopError("no current flows into the forward network in the current run")
    ti = (1 - forward_i) / forward_i
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """(least phase margin in degrees, frequency of that crossing) over every unity crossing of |T|."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 3 or len(frequency) != len(gain) or not np.all(np.diff(frequency) > 0):
        raise LoopError("the frequency points are too few or not rising")
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain has points that are not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop does not regulate there")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise LoopError(f"T has a phase of {phase[0]:.0f} deg at {frequency[0]:.3g} Hz, so the loop feeds back positively there")
    level = np.log(magnitude)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if not len(crossings):
        raise LoopError(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz")
    margins = []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        where = np.exp(np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index])))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180 + angle, where))
    return min(margins)


def conditions(folder):
    """{name: (voltage run file, current run file)} found in the folder."""
    found = {}
    for path in sorted(Path(folder).glob("tian_*_v.raw")):
        name = re.fullmatch(r"tian_(.+)_v\.raw", path.name)[1]
        partner = path.with_name(f"tian_{name}_i.raw")
        if not partner.exists():
            raise LoopError(f"{partner.name} is missing beside {path.name}")
        found[name] = (path, partner)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m marfold_measure.loop")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--expect", type=int, required=True, help="number of operating points the deck runs")
    args = parser.parse_args(argv)
    try:
        found = conditions(args.folder)
        if len(found) != args.expect:
            raise LoopError(f"{len(found)} probe runs found in {args.folder}, {args.expect} expected")
        results = []
        for name, (voltage_file, current_file) in found.items():
            voltage_run, current_run = raw.last(voltage_file), raw.last(current_file)
            frequency = voltage_run.get("frequency")
            if frequency is None:
                raise LoopError(f"{voltage_file.name} has no frequency vector")
            margin, crossing = phase_margin(frequency, loop_gain(voltage_run, current_run))
            results.append((name, margin, crossing))
    except (LoopError, raw.RawError, OSError) as error:
        print(f"loop gain not measured: {error}", file=sys.stderr)
        return 1
    for name, margin, crossing in results:
        print(f"{name}: phase margin {margin:.2f} deg at {crossing:.4g} Hz")
    for name, margin, crossing in results:
        print(f"pm_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
