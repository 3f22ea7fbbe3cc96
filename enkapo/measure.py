"""Rail figures over whole regulation periods, from ngspice wrdata tables."""

import argparse
import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# TABLES

def read_table(path, names):
    """Read an ngspice wrdata file written with one vector per name.

    wrdata writes a time column before every vector, so the file has 2 x len(names) columns.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# EDGES AND MEANS

def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in the given direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, with interpolated end points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    s = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(t)))


def period_window(edges, start, stop=math.inf):
    """First and last edge inside [start, stop], so the window holds whole periods."""
    chosen = [edge for edge in edges if start <= edge <= stop]
    if len(chosen) < 2:
        raise MeasureError(
            f"{len(chosen)} regulation edges between {start:g} and {stop:g} s, at least 2 needed")
    return chosen[0], chosen[-1]


def sequence_edges(time, signal, level, start):
    """Edges of one direction from start on, the direction whose first whole period ends first.

    A rail's regulation period runs from one edge of its comparator to the next edge of the same
    direction, so a run that ends soon after its first whole period still has a mean.
    """
    best = None
    for rising in (True, False):
        edges = crossings(time, signal, level, rising)
        chosen = edges[edges >= start]
        if len(chosen) >= 2 and (best is None or chosen[1] < best[1]):
            best = chosen
    if best is None:
        raise MeasureError(f"no whole regulation period after {start:g} s")
    return best


def period_mean(time, signal, edges, start, stop=math.inf):
    """Mean of signal over the whole regulation periods between start and stop."""
    first, last = period_window(edges, start, stop)
    return integral(time, signal, first, last) / (last - first)


def ripple(time, signal, start, stop):
    """Peak-to-peak of signal from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no data between {start:g} and {stop:g} s")
    return float(np.max(signal[inside]) - np.min(signal[inside]))


def shift(time, signal, edges, step, settle, start=-math.inf):
    """Mean after a step minus mean before it, each over whole regulation periods.

    The periods before the step count from start, and those after it once the rail has had
    settle seconds to recover.
    """
    before = period_mean(time, signal, edges, start, step)
    after = period_mean(time, signal, edges, step + settle)
    return after - before


def either_mean(time, signal, comparator, level, start, stop=math.inf):
    """Mean of signal over the whole periods of comparator between start and stop, counted on
    whichever edge direction spans the longer stretch of the window."""
    best = None
    for rising in (True, False):
        edges = crossings(time, comparator, level, rising)
        chosen = edges[(edges >= start) & (edges <= stop)]
        if len(chosen) >= 2 and (best is None or chosen[-1] - chosen[0] > best[1] - best[0]):
            best = (chosen[0], chosen[-1])
    if best is None:
        raise MeasureError(f"no whole regulation period between {start:g} and {stop:g} s")
    return integral(time, signal, *best) / (best[1] - best[0])


def switch_charge(time, current, closed, start, stop):
    """Forward and reverse charge through a switch while it is closed, from start to stop.

    current is positive in the switch's forward direction, and closed is true where the
    switch conducts.
    """
    if len(closed) != len(current):
        raise MeasureError("the switch state and the current differ in length")
    gated = np.where(closed, current, 0.0)
    forward = integral(time, np.maximum(gated, 0.0), start, stop)
    reverse = integral(time, np.maximum(-gated, 0.0), start, stop)
    return forward, reverse


# FIGURES

def rail_means(time, vectors, start, logic_level):
    """Mean of each rail over its own regulation periods; a rail without them raises."""
    figures = {}
    for rail, comparator in (("vdc1", "reg1"), ("vdc2", "reg2")):
        edges = sequence_edges(time, vectors[comparator], logic_level, start)
        figures[f"{rail}_mean_v"] = period_mean(time, vectors[rail], edges, start)
    return figures


def each_rail_mean(time, vectors, start, logic_level):
    """Like rail_means, but a rail that cannot be measured is reported and left out."""
    figures, errors = {}, []
    for rail, comparator in (("vdc1", "reg1"), ("vdc2", "reg2")):
        try:
            edges = sequence_edges(time, vectors[comparator], logic_level, start)
            figures[f"{rail}_mean_v"] = period_mean(time, vectors[rail], edges, start)
        except MeasureError as error:
            errors.append(f"{rail}: {error}")
    return figures, errors


# RUN COST

RUSAGE = {
    "cpu": r"^Total analysis time \(seconds\) = (\S+)",
    "points": r"^Transient timepoints = (\S+)",
    "iterations": r"^Transient iterations = (\S+)",
}


def run_cost(log, simulated):
    """CPU seconds, time points and Newton iterations a simulated microsecond, from the lines
    that ngspice's 'rusage all' writes after a transient of simulated seconds."""
    if not simulated > 0:
        raise MeasureError(f"simulated time {simulated:g} s is not positive")
    found = {}
    for name, pattern in RUSAGE.items():
        matches = re.findall(pattern, log, re.MULTILINE)
        if not matches:
            raise MeasureError(f"no '{pattern[1:].split(' =')[0]}' line in the log")
        try:
            found[name] = float(matches[-1])
        except ValueError as error:
            raise MeasureError(f"garbled rusage line: {error}") from error
    if not found["points"] > 0:
        raise MeasureError("the transient has no time points")
    micro = simulated * 1e6
    return {
        "cpu_s_per_us": found["cpu"] / micro,
        "timepoints_per_us": found["points"] / micro,
        "iterations_per_point": found["iterations"] / found["points"],
    }


RAIL_VECTORS = ["vdc1", "vdc2", "reg1", "reg2"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file of vdc1 vdc2 reg1 reg2")
    parser.add_argument("--start", type=float, required=True,
                        help="time after which regulation periods count, s")
    parser.add_argument("--logic-level", type=float, default=0.6,
                        help="threshold of reg1 and reg2, V")
    parser.add_argument("--step", type=float, help="load step time, s (prints the VDC2 shift)")
    parser.add_argument("--settle", type=float, default=0.0,
                        help="recovery time after the step before periods count again, s")
    parser.add_argument("--ripple-from", type=float, help="start of the VDC2 ripple window, s")
    parser.add_argument("--log", help="ngspice log with rusage lines (prints the run cost)")
    args = parser.parse_args(argv)

    try:
        time, vectors = read_table(args.table, RAIL_VECTORS)
        figures, errors = {}, []
        if args.step is None:
            figures, errors = each_rail_mean(time, vectors, args.start, args.logic_level)
        else:
            reg2_edges = crossings(time, vectors["reg2"], args.logic_level)
            moved = shift(time, vectors["vdc2"], reg2_edges, args.step, args.settle,
                          args.start)
            figures["vdc2_shift_mv"] = abs(moved) * 1e3
        if args.ripple_from is not None:
            figures["vdc2_ripple_mv"] = ripple(
                time, vectors["vdc2"], args.ripple_from, time[-1]) * 1e3
        if args.log is not None:
            try:
                with open(args.log) as handle:
                    log = handle.read()
            except OSError as error:
                raise MeasureError(f"cannot read {args.log}: {error}") from error
            figures.update(run_cost(log, time[-1]))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # A rail that never crossed its threshold has no mean; its row then fails as not measured.
    for error in errors:
        print(f"measure: {error}", file=sys.stderr)
    return 0 if figures else 1


if __name__ == "__main__":
    sys.exit(main())
