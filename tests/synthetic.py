# Synthetic waveforms for the post-script and plot tests

import numpy as np

EDGE = 100e-12


def digital(crossing_times, vdd, first_level=0.0, edge=EDGE):
    # Centre a straight edge on each crossing, so integrals and crossings read back exactly
    time, level = [0.0], [first_level]
    for crossing in np.sort(crossing_times):
        time += [crossing - edge / 2, crossing + edge / 2]
        level += [level[-1], vdd - level[-1]]
    return np.array(time), np.array(level)


def clock(edges, period, vdd):
    return digital(np.concatenate((edges, edges + period / 2)), vdd)


def bus(changes, vdd):
    # Drive code0..code7 from a list of (time, code), starting at code 0
    waves = {}
    for bit in range(8):
        levels = [0] + [code >> bit & 1 for _, code in changes]
        flips = [when for (when, _), old, new in zip(changes, levels, levels[1:]) if old != new]
        waves[f"code{bit}"] = digital(flips, vdd)
    return waves


def write_wrdata(path, stop, columns):
    grid = np.unique(np.concatenate([[0.0, stop]] + [time for time, _ in columns.values()]))
    table = [grid] + [np.interp(grid, time, level) for time, level in columns.values()]
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in np.transpose(table)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
