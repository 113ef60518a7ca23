# ----------------------------------------------------------------------------
# wrdata.py    ngspice wrdata files for the script tests
# ----------------------------------------------------------------------------

import numpy as np


def write_wrdata(path, scale_name, scale, columns):
    """Write a file as ngspice 45 wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    fields = [np.asarray(scale, float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*fields):
        lines.append("".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
