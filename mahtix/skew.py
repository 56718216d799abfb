"""Skew search for a bang-bang detector"""
from dataclasses import dataclass

import numpy as np


# Fine grids a search runs at most
FINE_ROUNDS = 12


class SearchError(RuntimeError):
    """A skew search that found no single change of decision."""


@dataclass
class Grid:
    count: int
    fine_count: int
    resolution: float
    widest_zone: float
    extension: int = 2
    held: int = 3
    widen: float = 3.0
    widenings: int = 8


@dataclass
class Walk:
    resolution: float
    widest_zone: float
    stride: int = 3
    growth: float = 1.5
    decks: int = 16
    aimed: int = 3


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
    returns one decision a skew. The first grid of grid.count skews around centre is extended, a deck
    of grid.extension skews at a time, on the side where the change must lie: the first grid.held decks
    at step, and each later one at grid.widen times the spacing of the one before. Each bracket is then
    split into grid.fine_count skews, its ends among them, until it is grid.resolution wide. Near the
    change a detector can decide by a race that the time step moves, so a bracket that a finer grid
    cannot narrow ends the search; it fails if wider than grid.widest_zone."""
    if (step <= 0 or grid.count < 2 or grid.fine_count < 3 or grid.resolution <= 0 or grid.extension < 1
            or grid.widen < 1 or grid.held < 0):
        raise SearchError("a search needs a positive step and resolution, two or more skews, three or more fine ones "
                          "and one or more skews an extension")
    skews = list(centre + step * (np.arange(grid.count) - (grid.count - 1) / 2))
    found = list(run(np.array(skews)))
    decided = dict(zip(skews, found))
    spacing = step
    for deck in range(1, grid.widenings + 2):
        bracket = flip(skews, found)
        if bracket is not None:
            break
        if deck > grid.widenings:
            raise SearchError(f"no change of decision between {1e12 * (skews[0] - centre):.1f} and "
                              f"{1e12 * (skews[-1] - centre):.1f} ps of the centre")
        if deck > grid.held:
            spacing *= grid.widen

        # Extend below where no copy took the divider as early, above where none took it as late
        steps = spacing * np.arange(1, grid.extension + 1)
        added = []
        if 1 not in found:
            added += list(skews[0] - steps[::-1])
        if 0 not in found:
            added += list(skews[-1] + steps)
        decided.update(zip(sorted(added), run(np.sort(added))))
        skews = sorted(decided)
        found = [decided[value] for value in skews]
    # Every decision so far places the change, and a skew decided both ways counts as undecided. A fine
    # grid that turns one of the bracket's ends moves the bracket beside it, once; a second move is a race.
    history = {value: {decision} for value, decision in decided.items()}
    moves = 0
    skews = np.linspace(bracket[0], bracket[1], grid.fine_count)
    for _ in range(FINE_ROUNDS):
        if bracket[1] - bracket[0] <= grid.resolution * (1 + 1e-9):
            break
        found = run(skews)
        for value, decision in zip(skews, found):
            history.setdefault(value, set()).add(decision)
        ordered = sorted(history)
        try:
            moved = flip(ordered, [next(iter(history[value])) if len(history[value]) == 1 else None
                                   for value in ordered])
        except SearchError:
            # Decisions that change more than once inside the bracket are the race itself
            break
        if moved is None:
            break
        if moved[0] < bracket[0] or moved[1] > bracket[1]:
            moves += 1
            bracket = moved
            if moves > 1:
                break
            skews = np.linspace(bracket[0], bracket[1], grid.fine_count)
            continue
        if moved[1] - moved[0] < bracket[1] - bracket[0]:
            bracket = moved
            skews = np.linspace(bracket[0], bracket[1], grid.fine_count)
            continue
        undecided = [value for value, decision in zip(skews, found) if decision is None]
        if not undecided or bracket[1] - bracket[0] <= grid.widest_zone * (1 + 1e-9):
            break

        # Narrow in from both ends where the copies between them were all undecided
        inner = grid.fine_count // 2
        skews = np.concatenate([np.linspace(bracket[0], undecided[0], inner + 1)[:-1],
                                np.linspace(undecided[-1], bracket[1], grid.fine_count - inner + 1)[1:]])
    width = bracket[1] - bracket[0]
    if width > grid.widest_zone * (1 + 1e-9):
        raise SearchError(f"no skew between {1e12 * bracket[0]:.3f} and {1e12 * bracket[1]:.3f} ps decided alike twice")
    return 0.5 * (bracket[0] + bracket[1]), width


def walk(run, centre, steps, aim=None):
    """The skew at which the decision changes and the width of its bracket, found one copy a deck on
    the points centre + (k + 1/2) * steps.resolution, the points that search's grids take about the same
    centre. The first copy sits just below the centre. aim() gives a skew and its spread (or None).
    The next copy goes to the undecided point nearest that skew inside the bracket, and so do up to
    steps.aimed copies in all while the spread is within steps.stride points. Otherwise the walk strides
    away from the copies on the side where the change must lie, steps.stride points (or the aim's wider
    spread) at first and steps.growth times further each deck, and halves the bracket until its ends
    are neighbours. Undecided copies (None) are stepped around; a bracket with only undecided points
    inside it ends the walk and fails if wider than steps.widest_zone."""
    if (steps.resolution <= 0 or steps.stride < 1 or steps.growth < 1 or steps.decks < 1
            or steps.aimed < 0):
        raise SearchError("a walk needs a positive resolution, a stride of one or more points and one or more decks")
    decided = {}

    def probe(points):
        found = list(run(np.array([centre + (point + 0.5) * steps.resolution for point in points])))
        if len(found) != len(points) or any(value not in (0, 1, None) for value in found):
            raise SearchError(f"a walk needs one decision of 0, 1 or None a copy, got {found}")
        decided.update(zip(points, found))
        early = [point for point, value in decided.items() if value == 1]
        late = [point for point, value in decided.items() if value == 0]
        if early and late and max(early) > min(late):
            raise SearchError("the detector took the divider as late where it came first")
        return early, late

    def aimed_point(low, high, target):
        if target is None or not np.isfinite(target):
            return None
        place = min(max((target - centre) / steps.resolution - 0.5, low + 1), high - 1)
        open_points = [point for point in range(int(np.floor(place)) - 1, int(np.ceil(place)) + 2)
                       if low < point < high and point not in decided]
        if not open_points:
            return None
        return min(open_points, key=lambda point: (abs(point - place), point))

    early, late = probe([-1])
    stride = steps.stride
    aims = 0
    spread = None
    for deck in range(steps.decks + 1):
        low = max(early) if early else -np.inf
        high = min(late) if late else np.inf
        if early and late:
            inside = [point for point in range(low + 1, high) if point not in decided]
            if not inside:
                break
        if deck == steps.decks:
            raise SearchError(f"no bracket of neighbouring points after {steps.decks + 1} decks")

        # Aim once, and again unless the aim's spread is wider than a stride, when it sets the stride
        target, wide = None, False
        if aim is not None and aims < steps.aimed:
            target, spread = aim() or (None, None)
            wide = spread is not None and spread > steps.stride * steps.resolution
            if aims and wide:
                target = None
        point = aimed_point(low, high, target)
        if point is not None:
            aims += 1
            early, late = probe([point])
            if wide:
                stride = max(1, round(spread / steps.resolution))
            continue

        # Halve the bracket, else stride up while every copy took the divider as early and down while
        # every one took it as late
        if early and late:
            middle = (low + high) / 2
            early, late = probe([min(inside, key=lambda point: (abs(point - middle), point))])
        elif early:
            early, late = probe([max(decided) + stride])
        elif late:
            early, late = probe([min(decided) - stride])
        else:
            early, late = probe([min(decided) - 1, max(decided) + 1])
        if not (early and late):
            stride = max(stride + 1, round(stride * steps.growth))
    width = (high - low) * steps.resolution
    if width > steps.widest_zone * (1 + 1e-9):
        raise SearchError(f"no skew between {1e12 * (centre + (low + 0.5) * steps.resolution):.3f} and "
                          f"{1e12 * (centre + (high + 0.5) * steps.resolution):.3f} ps decided")
    return centre + ((low + high) / 2 + 0.5) * steps.resolution, width


class Aim:
    """A skew for a walk's next copy from an analogue reading of each copy that rises with the skew
    and passes about the same level on every seed where the decision changes. The level and the slope
    come from the searches already finished, the slope from the walk's own copies once it has two
    within span of each other. Readings further than span from the change are left out of both."""

    def __init__(self, span):
        if span <= 0:
            raise SearchError("an aim needs a positive span")
        self.span = span
        self.levels, self.slopes, self.readings = [], [], {}

    def start(self):
        self.readings = {}

    def add(self, skews, readings):
        if len(skews) != len(readings):
            raise SearchError("an aim needs one reading a copy")
        for value, reading in zip(skews, readings):
            if not np.isfinite(reading):
                raise SearchError(f"an unreadable reading {reading} at {1e12 * value:.3f} ps")
            self.readings[float(value)] = float(reading)

    def _near(self, about):
        skews = np.array(sorted(value for value in self.readings if abs(value - about) <= self.span))
        return skews, np.array([self.readings[value] for value in skews])

    def _own_slope(self, about):
        skews, readings = self._near(about)
        if len(skews) >= 2:
            slope = np.polyfit(skews, readings, 1)[0]
            if slope > 0:
                return float(slope)
        return None

    def __call__(self):
        """The skew at which the reading should pass the level, and the spread of the levels over the
        finished searches in skew (None before two), or None before the first search."""
        if not self.levels or not self.slopes or not self.readings:
            return None
        level = float(np.mean(self.levels))
        nearest = min(self.readings, key=lambda value: abs(self.readings[value] - level))
        slope = self._own_slope(nearest) or float(np.mean(self.slopes))
        spread = float(np.std(self.levels, ddof=1) / np.mean(self.slopes)) if len(self.levels) > 1 else None
        return nearest + (level - self.readings[nearest]) / slope, spread

    def learn(self, flip_skew):
        """Take the level at the change and the slope from a finished search's copies."""
        skews, readings = self._near(flip_skew)
        if len(skews) < 2 or not skews[0] <= flip_skew <= skews[-1]:
            return
        slope = self._own_slope(flip_skew)
        if slope is not None:
            self.slopes.append(slope)
        self.levels.append(float(np.interp(flip_skew, skews, readings)))


def offset(flip_skew, divider_delay, nominal):
    """Static phase offset: the divider's clock edge against the reference source where the decision
    changes, less where an ideal detector on the nominal paths puts it. flip_skew is the divider's edge
    at the detector less the reference source's edge, so it holds the run's own reference delay;
    nominal is (divider delay, reference delay)."""
    nominal_divider, nominal_reference = nominal
    return flip_skew - divider_delay - (nominal_reference - nominal_divider)
