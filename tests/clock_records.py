import numpy as np

from quietring import post

SUPPLY = 1.2
PERIOD = 1 / 64e6
EDGE = 100e-12


def trapezoid(high_share, cycles=20, step=10e-12):
    # each period rises through half supply at EDGE / 2 and falls through it a high share later
    time = np.arange(0, cycles * PERIOD, step)
    fall = EDGE / 2 + high_share * PERIOD
    corners = [0, EDGE, fall - EDGE / 2, fall + EDGE / 2, PERIOD]
    value = np.interp(time % PERIOD, corners, [0, SUPPLY, SUPPLY, 0, 0])
    return time, value


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:<14}" for name in names).rstrip() + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")


def printed_figures(bench, folder, stop, capsys):
    status = post.main([bench, "--stop", str(stop), "--folder", str(folder), "--supply", str(SUPPLY)])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: float(value) for name, value in values.items()}
