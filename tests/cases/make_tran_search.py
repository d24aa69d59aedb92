#!/usr/bin/env python3
"""Writes tran_search.txt, a planned start-up transient in the rf deck's wrdata layout."""
import pathlib

import numpy as np

STEP_NS = 0.2
END_NS = 81.0
VDDD = 1.1


def logic(time, crossings, start_high=False):
    # each edge is a 0.2 ns ramp centred on its crossing time
    level = np.full_like(time, VDDD if start_high else 0.0)
    high = start_high
    for at in crossings:
        ramp = VDDD * np.clip((time - (at - 0.1)) / 0.2, 0, 1)
        level = level - ramp if high else level + ramp
        high = not high
    return level


def analog(time, points):
    return np.interp(time, *zip(*points))


def main():
    time = np.round(np.arange(0, END_NS + STEP_NS / 2, STEP_NS), 6)

    # 200 MHz clock rising at 5.1, 10.1, ... ns; reset released at 12.5 ns
    clock_edges = []
    for cycle in range(1, 17):
        clock_edges += [5 * cycle + 0.1, 5 * cycle + 2.6]
    clock_edges = [t for t in clock_edges if t < END_NS]

    waves = [
        logic(time, clock_edges),
        logic(time, [12.5]),
        logic(time, [70.5]),
        logic(time, []),
        logic(time, [25.5]),
        logic(time, [35.5, 45.5]),
        logic(time, [50.5]),
        logic(time, [60.5]),
        logic(time, [40.3, 41.3, 45.3, 46.3, 55.3, 56.3, 65.3, 66.3]),
        analog(time, [(0, 0.58), (30, 0.58), (31, 0.603), (40.9, 0.603), (41.1, 0.599), (81, 0.599)]),
        analog(time, [(0, 0.58), (30, 0.58), (31, 0.600), (81, 0.600)]),
        analog(time, [(0, -20e-3), (70.4, -20e-3), (70.6, -8e-3), (76, -8e-3), (81, -12e-3)]),
        analog(time, [(0, -3e-3), (70.4, -3e-3), (70.6, -2e-3), (81, -2e-3)]),
    ]

    seconds = time * 1e-9
    columns = np.column_stack([column for wave in waves for column in (seconds, wave)])
    target = pathlib.Path(__file__).with_name("tran_search.txt")
    np.savetxt(target, columns, fmt="%.6g")


if __name__ == "__main__":
    main()
