"""Skew search for a bang-bang detector"""
from dataclasses import dataclass

import numpy as np


class SearchError(RuntimeError):
    """A skew search that found no single change of decision."""


@dataclass
class Grid:
    count: int
    fine_count: int
    resolution: float
    widest_zone: float
    widen: float = 4.0
    widenings: int = 3


def flip(skews, found):
    """The nearest skews either side of the change of decision, the last taken as early (1) and the
    first taken as late (0), with only undecided copies (None) between them, or None when no copy
    decided one of the two ways. More than one change, or a change the wrong way, fails."""
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 1 or len(skews) != len(found) or len(skews) < 2 or np.any(np.diff(skews) <= 0):
        raise SearchError("a skew grid needs two or more rising skews, one decision each")
    if any(value not in (0, 1, None) for value in found):
        raise SearchError(f"decisions must be 0, 1 or None, got {found}")
    decided = [(index, value) for index, value in enumerate(found) if value is not None]
    if len({value for _, value in decided}) < 2:
        return None
    changes = [pair for pair in zip(decided, decided[1:]) if pair[0][1] != pair[1][1]]
    if len(changes) > 1:
        raise SearchError(f"the decision changes {len(changes)} times over the grid: {found}")
    (early, first), (late, _) = changes[0]
    if first != 1:
        raise SearchError("the detector took the divider as late where it came first")
    return float(skews[early]), float(skews[late])


def search(run, centre, step, grid):
    """The skew at which the decision changes and the width of the bracket it was found in. run(skews)
    returns one decision a skew. The first grid of grid.count skews around centre widens until it holds
    the change, and each bracket is then split into grid.fine_count skews until it is grid.resolution
    wide. Near the change a detector can decide by a race that the time step moves, so a bracket that
    a finer grid cannot narrow ends the search; it fails if wider than grid.widest_zone."""
    if step <= 0 or grid.count < 2 or grid.fine_count < 3 or grid.resolution <= 0:
        raise SearchError("a search needs a positive step and resolution, two or more skews and three or more fine ones")
    skews = centre + step * (np.arange(grid.count) - (grid.count - 1) / 2)
    for _ in range(grid.widenings + 1):
        bracket = flip(skews, run(skews))
        if bracket is not None:
            break
        skews = centre + grid.widen * (skews - centre)
    else:
        raise SearchError(f"no change of decision within {1e12 * (skews[-1] - centre):.1f} ps of the centre")
    while bracket[1] - bracket[0] > grid.resolution * (1 + 1e-9):
        skews = np.linspace(bracket[0], bracket[1], grid.fine_count)
        try:
            narrowed = flip(skews, run(skews))
        except SearchError:
            # Decisions that change more than once inside the bracket are the race itself
            break
        if narrowed is None or narrowed[1] - narrowed[0] >= bracket[1] - bracket[0]:
            break
        bracket = narrowed
    width = bracket[1] - bracket[0]
    if width > grid.widest_zone * (1 + 1e-9):
        raise SearchError(f"no skew between {1e12 * bracket[0]:.3f} and {1e12 * bracket[1]:.3f} ps decided alike twice")
    return 0.5 * (bracket[0] + bracket[1]), width


def offset(flip_skew, divider_delay, nominal):
    """Static phase offset: the divider's clock edge against the reference source where the decision
    changes, less where an ideal detector on the nominal paths puts it. flip_skew is the divider's edge
    at the detector less the reference source's edge, so it holds the run's own reference delay;
    nominal is (divider delay, reference delay)."""
    nominal_divider, nominal_reference = nominal
    return flip_skew - divider_delay - (nominal_reference - nominal_divider)
