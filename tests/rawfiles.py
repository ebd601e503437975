"""Writers of small ngspice raw files with known waveforms, for the tests."""

import numpy as np


def write_ascii(path, plotname, vectors, complex_values=False):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'voltage' if name.startswith('v(') else 'notype'}" for index, name in enumerate(names)]
    lines.append("Values:")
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
    header = ["Title: test", "Date: none", f"Plotname: {plotname}", f"Flags: {'complex' if complex_values else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    columns = []
    for name in names:
        values = np.asarray(vectors[name], dtype=complex if complex_values else float)
        columns += [values.real, values.imag] if complex_values else [values]
    block = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + block.tobytes())
