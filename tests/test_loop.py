import numpy as np
import pytest
from scipy.optimize import brentq

from marfold_measure import loop
from rawfiles import write_ascii

FREQUENCY = np.logspace(0, 8, 801)


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    magnitude = lambda f: abs(two_pole(f, gain, first, second)) - 1
    crossing = brentq(magnitude, 1, 1e9)
    return 180 + np.degrees(np.angle(two_pole(crossing, gain, first, second))), crossing


def probe_runs(frequency, parameters):
    """Both probe runs of a bilateral loop (finite input and source impedances), and its return ratio."""
    input_resistance, output_resistance, feedback, ground_leg, transconductance, input_capacitance = parameters
    voltage_run, current_run, ratio = {}, {}, []
    for index, f in enumerate(frequency):
        s = 2j * np.pi * f
        admittance = 1 / input_resistance + s * input_capacitance

        def solve(vz, iz, test=None):
            matrix = np.zeros((4, 4), complex)
            right = np.zeros(4, complex)
            matrix[0, 0] += 1 / feedback + 1 / ground_leg
            matrix[0, 2] -= 1 / feedback
            matrix[0, 3] -= 1
            right[0] += iz
            matrix[1, 1] += admittance
            matrix[1, 3] += 1
            matrix[2, 2] += 1 / feedback + 1 / output_resistance
            matrix[2, 0] -= 1 / feedback
            if test is None:
                matrix[2, 1] += transconductance
            else:
                right[2] -= transconductance * test
            matrix[3, 1], matrix[3, 0], right[3] = 1, -1, vz
            return np.linalg.solve(matrix, right)

        first, second = solve(1, 0), solve(0, 1)
        for run, values in ((voltage_run, first), (current_run, second)):
            for name, value in zip(("probe_return", "probe_forward", "probe_current"), (values[0], values[1], values[3])):
                run.setdefault(name, np.zeros(len(frequency), complex))[index] = value
        ratio.append(-solve(0, 0, test=1.0)[1])
    return voltage_run, current_run, np.array(ratio)


def test_loop_gain_equals_return_ratio_of_a_bilateral_loop():
    parameters = (20e3, 5e3, 10e3, 20e3, 5e-3, 2e-9)
    voltage_run, current_run, ratio = probe_runs(FREQUENCY[::40], parameters)
    gain = loop.loop_gain(voltage_run, current_run)
    assert np.allclose(gain, ratio, rtol=1e-9)


@pytest.mark.parametrize("gain, first, second", [(1000, 100, 1e5), (1000, 100, 2e5), (300, 10, 3e4)])
def test_two_pole_margin_matches_exact(gain, first, second):
    margin, crossing = loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, gain, first, second))
    expected, where = exact_margin(gain, first, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(where, rel=0.01)


def test_doubled_gain_gives_another_margin():
    one, _ = loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 100, 1e5))
    two, _ = loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 2000, 100, 1e5))
    assert one - two > 5


def shaped_gain(margins):
    """|T| crosses 1 at 1, 10 and 100 kHz (down, up, down) with the given phase margins there."""
    decades = np.log10(FREQUENCY)
    level = np.interp(decades, [0, 3, 3.5, 4, 4.5, 5, 8], [2, 0, -0.5, 0, 0.5, 0, -1.5])
    phase = np.interp(decades, [0, 3, 4, 5, 8], [-10, margins[0] - 180, margins[1] - 180, margins[2] - 180, -200])
    return 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(20, 60, 80), (80, 60, 20), (70, 25, 90)])
def test_least_margin_over_crossings_in_any_order(margins):
    margin, crossing = loop.phase_margin(FREQUENCY, shaped_gain(margins))
    assert margin == pytest.approx(min(margins), abs=0.5)
    assert crossing == pytest.approx(10 ** (3 + margins.index(min(margins))), rel=0.02)


def test_positive_feedback_fails():
    with pytest.raises(loop.LoopError, match="positively"):
        loop.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 100, 1e5))


def test_loop_without_gain_fails():
    with pytest.raises(loop.LoopError, match="does not regulate"):
        loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 100, 1e5))


def test_garbled_gain_fails():
    gain = two_pole(FREQUENCY, 1000, 100, 1e5)
    gain[300] = np.nan
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.phase_margin(FREQUENCY, gain)


def test_main_reads_runs_and_checks_their_count(tmp_path, capsys):
    frequency = FREQUENCY[::20]
    voltage_run, current_run, ratio = probe_runs(frequency, (20e3, 5e3, 10e3, 20e3, 5e-3, 2e-9))
    # named as ngspice writes vectors made by let: v(...) and i(...)
    for name, run in (("v", voltage_run), ("i", current_run)):
        vectors = {"frequency": frequency.astype(complex), "v(probe_return)": run["probe_return"],
                   "v(probe_forward)": run["probe_forward"], "i(probe_current)": run["probe_current"]}
        write_ascii(tmp_path / f"tian_light_{name}.raw", "AC Analysis", vectors, complex_values=True)
    assert loop.main([str(tmp_path), "--expect", "1"]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("pm_deg")]
    expected, _ = loop.phase_margin(frequency, ratio)
    assert printed == [f"pm_deg = {expected:.3f}"]
    assert loop.main([str(tmp_path), "--expect", "2"]) == 1
    assert "pm_deg" not in capsys.readouterr().out


def test_missing_partner_run_fails(tmp_path):
    frequency = FREQUENCY[::20]
    voltage_run, _, _ = probe_runs(frequency, (20e3, 5e3, 10e3, 20e3, 5e-3, 2e-9))
    write_ascii(tmp_path / "tian_light_v.raw", "AC Analysis", {"frequency": frequency.astype(complex), **voltage_run}, complex_values=True)
    assert loop.main([str(tmp_path), "--expect", "1"]) == 1
