"""Measurements of the power-up bench (benches/powerup.py): the state at the end of the
ramp-and-hold run as initial conditions for the restart, the restart's jump, the search's
end (done, code) and det - rep at the first strobe.

Logic levels are read against half of vddd; a level between 25% and 75% of vddd at the point
read is undecided and fails the measurement.
"""
import pathlib
import re

import numpy as np

from dryad_step.wrdata import MeasurementError

# q3..q0 weights
BITS = (8, 4, 2, 1)


# ascii raw files (ngspice `write` with filetype=ascii)

def read_raw_last(path):
    """{vector name: value at the last point, type} of an ascii raw file: (name, kind) kept,
    kind 'voltage', 'current' or 'time'. A missing, truncated or non-numeric file fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    count = points = None
    names, start = [], None
    for k, line in enumerate(lines):
        head = line.split(":", 1)
        if head[0] == "No. Variables":
            count = int(head[1])
        elif head[0] == "No. Points":
            points = int(head[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise MeasurementError(f"{path}: no variable count before the variables")
            for row in lines[k + 1:k + 1 + count]:
                parts = row.split()
                if len(parts) < 3:
                    raise MeasurementError(f"{path}: variable line '{row.strip()}' garbled")
                names.append((parts[1], parts[2]))
        elif line.startswith("Values:"):
            start = k + 1
            break
    if count is None or points is None or start is None or len(names) != count:
        raise MeasurementError(f"{path}: not an ascii raw file (no header or no values)")
    if points < 1:
        raise MeasurementError(f"{path}: no points")
    tokens = " ".join(lines[start:]).split()
    # each point: its index, then count values
    if len(tokens) < points * (count + 1):
        raise MeasurementError(f"{path}: {len(tokens)} value tokens, expected {points * (count + 1)}")
    last = tokens[(points - 1) * (count + 1):points * (count + 1)]
    if last[0] != str(points - 1):
        raise MeasurementError(f"{path}: last point's index '{last[0]}', expected {points - 1}")
    try:
        values = [float(t.split(",")[0]) for t in last[1:]]
    except ValueError:
        raise MeasurementError(f"{path}: a value of the last point is not a number") from None
    if not all(np.isfinite(values)):
        raise MeasurementError(f"{path}: nan or inf at the last point")
    return {name: (value, kind) for (name, kind), value in zip(names, values)}


def node_name(name):
    """'v(xdut.det)' or 'xdut.det' -> 'xdut.det'."""
    match = re.fullmatch(r"v\((.+)\)", name, flags=re.IGNORECASE)
    return (match.group(1) if match else name).lower()


def initial_conditions(last, keep_top, skip):
    """{node: volts} for the restart's .ic: every node voltage of the ramp run's end inside
    xdut (subcircuit-internal nodes included) and the top nodes in keep_top; device-internal
    nodes (a '#' in the name), branch currents and the nodes in skip (one side of each coil,
    whose current the DC solution under the .ic then gives) left out."""
    nodes = {}
    for name, (value, kind) in last.items():
        if kind != "voltage" or "#" in name:
            continue
        node = node_name(name)
        if node in skip:
            continue
        if node.startswith("xdut.") or node in keep_top:
            nodes[node] = value
    if not any(n.startswith("xdut.") for n in nodes):
        raise MeasurementError("ramp run's end: no node of xdut")
    return nodes


def coil_inner_nodes(top_text, instance="xdut"):
    """The inner node (between L and R) of each ind_q10 instance of the top: '<instance>.<coil>.m'."""
    coils = re.findall(r"^\s*(x\w+)\s[^\n]*\bind_q10\b", top_text, flags=re.MULTILINE | re.IGNORECASE)
    if not coils:
        raise MeasurementError("the top has no ind_q10 coil")
    return {f"{instance}.{c.lower()}.m" for c in coils}


# the search

def logic_level(value, vddd, what):
    """1 or 0 against vddd / 2; between 25% and 75% of vddd is undecided and fails."""
    if not np.isfinite(value):
        raise MeasurementError(f"{what}: not a number")
    if 0.25 * vddd < value < 0.75 * vddd:
        raise MeasurementError(f"{what}: {value:.3f} V is neither level (vddd {vddd:.2f} V)")
    return int(value > vddd / 2)


def code_from_levels(levels, vddd):
    """Trim code from the q3, q2, q1, q0 voltages (in that order)."""
    if len(levels) != 4:
        raise MeasurementError(f"code: {len(levels)} levels, expected q3..q0")
    return sum(bit * logic_level(v, vddd, f"q{3 - k}") for k, (bit, v) in enumerate(zip(BITS, levels)))


def crossings(time, value, level, sense):
    """Times where value crosses level rising (sense +1) or falling (-1), interpolated."""
    d = np.asarray(value, dtype=float) - level
    if sense > 0:
        index = np.flatnonzero((d[:-1] < 0) & (d[1:] >= 0))
    else:
        index = np.flatnonzero((d[:-1] > 0) & (d[1:] <= 0))
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-d[index]) / (d[index + 1] - d[index])


def check_time(time, *waves):
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0) or any(len(w) != len(time) for w in waves):
        raise MeasurementError("waveforms of unequal length, or time not rising")
    return time


def done_time(time, rst_n, done, vddd):
    """Time at which done rises after rst_n's release, or None if it never does (done must be
    low at the release)."""
    time = check_time(time, rst_n, done)
    releases = crossings(time, rst_n, vddd / 2, +1)
    if releases.size == 0:
        raise MeasurementError("rst_n never rises")
    if np.interp(releases[0], time, done) > vddd / 2:
        raise MeasurementError("done already high at the release")
    rises = crossings(time, done, vddd / 2, +1)
    rises = rises[rises > releases[0]]
    if rises.size == 0 or logic_level(done[-1], vddd, "done at the end") == 0:
        return None
    return float(rises[0])


def release_time(time, rst_n, vddd):
    time = check_time(time, rst_n)
    releases = crossings(time, rst_n, vddd / 2, +1)
    if releases.size == 0:
        raise MeasurementError("rst_n never rises")
    return float(releases[0])


def found_code(time, waves, vddd):
    """(code, done time) at the run's end; a search that never reaches done fails."""
    done = done_time(time, waves["rst_n"], waves["done"], vddd)
    if done is None:
        raise MeasurementError("the search never reaches done")
    code = code_from_levels([waves[f"q{k}"][-1] for k in (3, 2, 1, 0)], vddd)
    return code, done


def first_strobe_det_rep_mv(time, waves, vddd, window_s=1e-9):
    """det - rep (mV), mean over window_s before the first rise of cmp_clk after the release."""
    time = check_time(time, waves["cmp_clk"], waves["det"], waves["rep"])
    release = release_time(time, waves["rst_n"], vddd)
    rises = crossings(time, waves["cmp_clk"], vddd / 2, +1)
    rises = rises[rises > release]
    if rises.size == 0:
        raise MeasurementError("no strobe after the release")
    start, stop = rises[0] - window_s, rises[0]
    grid = np.linspace(start, stop, 101)
    diff = np.interp(grid, time, waves["det"]) - np.interp(grid, time, waves["rep"])
    return 1e3 * float(np.mean(diff))


def jump_mv(time, wave, reference, stop_s):
    """Largest |wave - reference| (mV) over time 0 to stop_s: the restart's jump from the
    ramp run's end value."""
    time = check_time(time, wave)
    if time[0] > 0 or time[-1] < stop_s:
        raise MeasurementError(f"jump window 0 to {stop_s * 1e9:.2f} ns outside the run")
    inside = time <= stop_s
    return 1e3 * float(np.max(np.abs(np.asarray(wave, dtype=float)[inside] - reference)))


def mean_jump_mv(time, wave, reference, stop_s):
    """|mean of wave over 0 to stop_s - reference| (mV): the restart's jump with a ripple
    (the tone, on from the restart) averaged out."""
    time = check_time(time, wave)
    if time[0] > 0 or time[-1] < stop_s:
        raise MeasurementError(f"jump window 0 to {stop_s * 1e9:.2f} ns outside the run")
    grid = np.linspace(0.0, stop_s, 2001)
    return 1e3 * abs(float(np.mean(np.interp(grid, time, np.asarray(wave, dtype=float)))) - reference)
