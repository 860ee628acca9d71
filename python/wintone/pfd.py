"""An ideal tri-state PFD, driven by the rising edges that a record gives its two inputs."""

import numpy as np

from . import records


def ideal_state(edges_up, edges_down, when):
    """State of an ideal PFD at a time: +1 with UP set, -1 with DN set, 0 with neither.

    An edge on one input sets its flop, or clears the other one when that one is set, and an edge
    on an input whose flop is already set changes nothing.
    """
    events = sorted([(edge, 1) for edge in edges_up if edge < when] + [(edge, -1) for edge in edges_down if edge < when])
    state = 0
    for _, side in events:
        if state == 0:
            state = side
        elif state != side:
            state = 0
    return state


def errors(record, pairs, up, down, samples, vdd, read_delay, guard, start):
    """Samples where the detectors' outputs differ from an ideal PFD fed by the same edges.

    pairs names the (P, M) phase columns of each detector and up and down its output columns. A
    detector samples its PFD at each time in samples and shows it read_delay later. A sample with a
    phase edge closer than guard is left out, because which side of the edge it falls on is the
    circuit's to decide. Edges before start, while the PFD is held in reset, are not counted.
    Returns (wrong, checked, skipped).
    """
    if len(samples) == 0:
        raise records.RecordError("no sample time lies in the record")
    wrong = checked = skipped = 0
    for (phase_p, phase_m), name_up, name_down in zip(pairs, up, down):
        edges_p = records.crossings(record, phase_p, vdd / 2)
        edges_m = records.crossings(record, phase_m, vdd / 2)
        edges_p, edges_m = edges_p[edges_p > start], edges_m[edges_m > start]
        if min(len(edges_p), len(edges_m)) < 2:
            raise records.RecordError(f"{phase_p} or {phase_m} has fewer than two rising edges")
        shown = (records.level_at(record, name_up, np.asarray(samples) + read_delay) > vdd / 2).astype(int) \
            - (records.level_at(record, name_down, np.asarray(samples) + read_delay) > vdd / 2).astype(int)
        for when, state in zip(samples, shown):
            nearest = np.min(np.abs(np.concatenate((edges_p, edges_m)) - when))
            if nearest < guard:
                skipped += 1
                continue
            checked += 1
            wrong += int(state != ideal_state(edges_p, edges_m, when))
    return wrong, checked, skipped
