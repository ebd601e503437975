"""Writers of small ngspice raw files with known waveforms, for the tests."""

import numpy as np


def _header(plotname, names, points, complex_values):
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    return lines + [f"\t{index}\t{name}\t{'voltage' if name.startswith('v(') else 'notype'}" for index, name in enumerate(names)]


def write_ascii(path, plotname, vectors, complex_values=False):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = _header(plotname, names, points, complex_values) + ["Values:"]
    for point in range(points):
        for index, name in enumerate(names):
            value = vectors[name][point]
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{float(np.real(value)):.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def write_binary(path, plotname, vectors, complex_values=False):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = _header(plotname, names, points, complex_values) + ["Binary:"]
    columns = []
    for name in names:
        values = np.asarray(vectors[name], dtype=complex if complex_values else float)
        columns += [values.real, values.imag] if complex_values else [values]
    block = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + block.tobytes())
