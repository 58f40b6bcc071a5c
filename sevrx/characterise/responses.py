"""Measurements on the characterisation's waveforms."""

import numpy as np

from sevrx import waves
from sevrx.characterise.receiver import OUTPUT_STEP, CharacteriseError
from sevrx.sim.constants import UI


def phase_means(time, values, count, length, tail):
    """Mean of values over the last tail of each of count phases of the given length, the first at t = 0."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise CharacteriseError("phase means need equal one-dimensional time and value arrays")
    if not 0 < tail < length:
        raise CharacteriseError("the averaging tail must lie inside the phase")
    means = []
    for index in range(count):
        end = (index + 1) * length
        inside = (time >= end - tail) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise CharacteriseError(f"phase {index} holds fewer than two samples in its tail")
        means.append(float(np.mean(values[inside])))
    return np.array(means)


def fit_lsb(codes, values):
    """Least-squares change of value per code, signed as measured."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or np.unique(codes).size < 2:
        raise CharacteriseError("an LSB fit needs values at two codes at least")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise CharacteriseError("an LSB fit needs finite codes and values")
    slope, _ = np.polyfit(codes, values, 1)
    return float(slope)


def step_response(time, values, start, window, spacing=OUTPUT_STEP, before=20e-12, quiet=0.0):
    """values on a uniform grid from start for window, less their mean over before ahead of start + quiet.

    The response is zero for the first quiet seconds, in which the step cannot have arrived yet.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise CharacteriseError("a step response needs equal one-dimensional time and value arrays")
    if not (np.all(np.isfinite(values)) and np.all(np.diff(time) > 0)):
        raise CharacteriseError("a step response needs finite values on an increasing time axis")
    if not 0 <= quiet < window:
        raise CharacteriseError("the quiet time must lie inside the step window")
    if start + quiet - before < time[0] or start + window > time[-1] * (1 + 1e-9):
        raise CharacteriseError("the step window lies outside the waveform")
    ahead = (time >= start + quiet - before) & (time < start + quiet)
    if np.count_nonzero(ahead) < 2:
        raise CharacteriseError("too few samples ahead of the step")
    grid = start + spacing * np.arange(int(round(window / spacing)))
    response = np.interp(grid, time, values) - float(np.mean(values[ahead]))
    response[grid < start + quiet] = 0.0
    return response


def pulse_response(step, spacing=OUTPUT_STEP, ui=UI):
    """p(t) = s(t) - s(t - UI) on the step's grid, for a step response s sampled from t = 0 and zero before."""
    step = np.asarray(step, dtype=float)
    if step.ndim != 1 or step.size < 2 or not np.all(np.isfinite(step)):
        raise CharacteriseError("a pulse response needs a finite step response of two samples at least")
    if not spacing > 0 or not ui > 0:
        raise CharacteriseError("a pulse response needs a positive spacing and UI")
    time = spacing * np.arange(step.size)
    delayed = np.interp(time - ui, time, step, left=0.0)
    return step - delayed


def held(response, length, spacing=OUTPUT_STEP):
    """response extended to length, holding its last value."""
    count = int(round(length / spacing))
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size == 0 or response.size > count:
        raise CharacteriseError(f"a response of {response.size} samples cannot be held to {count}")
    return np.concatenate((response, np.full(count - response.size, response[-1])))


def tail_drift(response, scale, share=0.2):
    """Largest move over the last share of a response, against scale."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 10 or not np.all(np.isfinite(response)):
        raise CharacteriseError("a tail check needs a finite response of ten samples at least")
    if not np.isfinite(scale) or scale <= 0:
        raise CharacteriseError("a tail check needs a positive scale")
    tail = response[int(len(response) * (1 - share)):]
    return float(np.ptp(tail)) / scale


def settled_fraction(time, values, launches, instants, now, before, ui=UI):
    """Share of the h1 step that the summer has reached at each sampling instant, averaged.

    Each step starts at the latest launch (the other path's clock edge) ahead
    of its instant, from the level y(launch), and has settled by the next
    launch of that path 2 UI later, so the share is
    (y(instant) - y(launch)) / (y(launch + 2 UI) - y(launch)). now and before
    are the other path's decisions (+1 or -1) at the instant and 2 UI earlier;
    only instants at which that decision changed are used.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    launches = np.sort(np.asarray(launches, dtype=float))
    now = np.asarray(now)
    before = np.asarray(before)
    if time.ndim != 1 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise CharacteriseError("settling needs a finite waveform")
    if instants.ndim != 1 or instants.shape != now.shape or instants.shape != before.shape:
        raise CharacteriseError("settling needs one decision pair for each instant")
    if not np.all(np.isin(now, (-1, 1))) or not np.all(np.isin(before, (-1, 1))):
        raise CharacteriseError("settling needs decisions of +1 and -1")
    changed = now != before
    if not np.any(changed & (now == 1)) or not np.any(changed & (now == -1)):
        raise CharacteriseError("settling needs rising and falling steps of the other path's decision")
    index = np.searchsorted(launches, instants[changed]) - 1
    if np.any(index < 0):
        raise CharacteriseError("a sampling instant comes ahead of every launch")
    start = launches[index]
    if np.any(instants[changed] - start > 2 * ui) or np.any(start + 2 * ui > time[-1]):
        raise CharacteriseError("a step has no launch within 2 UI ahead of its instant or no settled end")
    level = np.interp(start, time, values)
    settled = np.interp(start + 2 * ui, time, values)
    reached = np.interp(instants[changed], time, values)
    if np.any(np.abs(settled - level) < 1e-6):
        raise CharacteriseError("a step of the summer output is too small to time")
    return float(np.mean((reached - level) / (settled - level)))


def edge_delays(source_edges, edges):
    """Delay of each edge after the latest source edge ahead of it."""
    source_edges = np.sort(np.asarray(source_edges, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if source_edges.size == 0 or edges.size == 0:
        raise CharacteriseError("edge delays need source edges and edges")
    index = np.searchsorted(source_edges, edges) - 1
    if np.any(index < 0):
        raise CharacteriseError("an edge comes ahead of every source edge")
    return edges - source_edges[index]


def integration_times(time, clock, first, second, vdd, drop, ui=UI):
    """From each clock rise to the slicer outputs' mean falling by drop times vdd."""
    rises = waves.crossings(time, clock, vdd / 2)
    mean = (np.asarray(first, dtype=float) + np.asarray(second, dtype=float)) / 2
    falls = waves.crossings(time, mean, (1 - drop) * vdd, rising=False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] - rise < ui:
            result.append(later[0] - rise)
    if not result:
        raise CharacteriseError("the slicer outputs never left their precharge after a clock edge")
    return np.array(result)


