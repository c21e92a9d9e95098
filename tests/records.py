import numpy as np


def write_wrdata(path, columns):
    """Write named columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
