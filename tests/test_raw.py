import numpy as np
import pytest

from marfold_measure import raw
from rawfiles import write_ascii, write_binary


@pytest.mark.parametrize("writer", [write_ascii, write_binary])
def test_real_vectors_round_trip(tmp_path, writer):
    time = np.linspace(0, 1e-6, 7)
    writer(tmp_path / "a.raw", "Transient Analysis", {"time": time, "v(out)": 1.5 - time * 1e6})
    vectors = raw.last(tmp_path / "a.raw")
    assert np.allclose(vectors["v(out)"], 1.5 - time * 1e6)
    assert np.allclose(vectors["time"], time)


@pytest.mark.parametrize("writer", [write_ascii, write_binary])
def test_complex_vectors_round_trip(tmp_path, writer):
    frequency = np.logspace(0, 3, 4)
    values = np.exp(1j * frequency / 100) * 2
    writer(tmp_path / "a.raw", "AC Analysis", {"frequency": frequency.astype(complex), "v(a)": values}, complex_values=True)
    vectors = raw.last(tmp_path / "a.raw")
    assert np.allclose(vectors["v(a)"], values)
    assert np.isrealobj(vectors["frequency"])


def test_empty_and_cut_files_fail(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "empty.raw")
    write_ascii(tmp_path / "cut.raw", "Transient Analysis", {"time": np.arange(5.0), "v(x)": np.arange(5.0)})
    text = (tmp_path / "cut.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.raw")
