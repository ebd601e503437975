import shutil
from pathlib import Path

import numpy as np
import pytest

from marfold_measure import raw, stress
from rawfiles import write_ascii, write_binary

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 1e-3, 401)


def waveforms(output=None):
    return {
        "time": TIME,
        "v(vdd)": np.full_like(TIME, 5.0),
        "v(input)": 3.0 * np.sin(2 * np.pi * 1e3 * TIME),
        "v(xdut.mid)": np.full_like(TIME, 1.0),
        "v(output)": 2.0 * TIME / 1e-3 if output is None else output,
        "v(xdut.xfirst.tap)": np.full_like(TIME, 1.0),
        "v(xdut.xsecond.tap)": np.full_like(TIME, 0.5),
        "v(far)": np.full_like(TIME, -20.0),
    }


def test_devices_are_flattened_through_both_levels():
    found = dict(stress.devices(CASES / "stress_cells.sp"))
    assert found["xdut.xfirst.xpull"] == ["xdut.mid", "input", "vdd", "vdd"]
    assert found["xdut.xsecond.rwire"] == ["output", "xdut.xsecond.tap"]
    assert found["xdut.xload"] == ["output", "0", "0"]
    assert "rbench" not in found and "vfar" not in found
    assert len(found) == 8


def test_known_peak_between_input_and_supply(tmp_path):
    write_ascii(tmp_path / "stress_a.raw", "Transient Analysis", waveforms())
    volts, device, pair, when = stress.worst(CASES / "stress_cells.sp", tmp_path / "stress_a.raw")
    # input swings to -3 V against the 5 V supply of the first buffer's pull-up
    assert volts == pytest.approx(8.0, abs=2e-3)
    assert device == "xdut.xfirst.xpull"
    assert when == pytest.approx(0.75e-3, abs=5e-6)


def test_worst_device_found_in_either_position(tmp_path):
    # the larger stress moves to the second buffer, listed after the first
    dip = -4.0 * np.sin(np.pi * TIME / 1e-3)
    write_binary(tmp_path / "stress_b.raw", "Transient Analysis", waveforms(output=dip))
    volts, device, _, when = stress.worst(CASES / "stress_cells.sp", tmp_path / "stress_b.raw")
    assert volts == pytest.approx(9.0, abs=2e-3)
    assert device.startswith("xdut.xsecond.")
    assert when == pytest.approx(0.5e-3, abs=5e-6)


def test_bench_sources_outside_cells_do_not_count(tmp_path):
    write_ascii(tmp_path / "stress_a.raw", "Transient Analysis", waveforms())
    volts, *_ = stress.worst(CASES / "stress_cells.sp", tmp_path / "stress_a.raw")
    assert volts < 20


@pytest.mark.parametrize("larger_first", [False, True])
def test_main_prints_the_largest_of_all_runs(tmp_path, capsys, larger_first):
    shutil.copy(CASES / "stress_cells.sp", tmp_path / "run.sp")
    names = ["stress_b.raw", "stress_a.raw"] if larger_first else ["stress_a.raw", "stress_b.raw"]
    write_ascii(tmp_path / names[0], "Transient Analysis", waveforms())
    write_binary(tmp_path / names[1], "Transient Analysis", waveforms(output=-4.0 * np.sin(np.pi * TIME / 1e-3)))
    assert stress.main([str(tmp_path), "--expect", "2"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("stress_v")]
    assert lines == ["stress_v = 9.0000"]


def test_missing_node_fails(tmp_path):
    vectors = waveforms()
    del vectors["v(xdut.mid)"]
    write_ascii(tmp_path / "stress_a.raw", "Transient Analysis", vectors)
    with pytest.raises(stress.StressError, match="xdut.mid"):
        stress.worst(CASES / "stress_cells.sp", tmp_path / "stress_a.raw")


def test_unknown_leaf_fails():
    with pytest.raises(stress.StressError, match="not_a_kit_device"):
        stress.devices(CASES / "stress_unknown.sp")


def test_garbled_waveform_fails(tmp_path):
    write_binary(tmp_path / "stress_a.raw", "Transient Analysis", waveforms())
    data = (tmp_path / "stress_a.raw").read_bytes()
    (tmp_path / "stress_a.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(raw.RawError):
        stress.worst(CASES / "stress_cells.sp", tmp_path / "stress_a.raw")


def test_missing_run_prints_no_figure(tmp_path, capsys):
    shutil.copy(CASES / "stress_cells.sp", tmp_path / "run.sp")
    write_ascii(tmp_path / "stress_a.raw", "Transient Analysis", waveforms())
    assert stress.main([str(tmp_path), "--expect", "2"]) == 1
    assert "stress_v" not in capsys.readouterr().out


def test_poly_resistor_has_two_terminals():
    found = dict(stress.devices(CASES / "stress_poly.sp"))
    assert found["xdut.xupper"] == ["input", "tap"]
    assert found["xdut.xlower"] == ["tap", "0"]
