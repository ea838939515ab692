# ------------------------------------------------------------------------------
# waves.py
# Test waveforms and ngspice wrdata files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def write_wrdata(path, columns, digits=8):
    """Write columns the way ngspice wrdata does, complex ones as two columns."""
    names, table = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.array(table).T:
        lines.append("".join(f" {value: .{digits}e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def jittered_time(f0, quiet, periods, points, seed):
    """A transient's time points, jittered as ngspice steps are, ending on a whole period."""
    period = 1 / f0
    rng = np.random.default_rng(seed)
    steps = period / points * rng.uniform(0.5, 1.5, int((quiet + periods) * points * 1.1))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    stop = (quiet + periods) * period
    return np.append(time[time < stop], stop)
