"""Particle swarm and artificial bee colony minimisers for efmir size.

Both follow equations (1) to (5) in Section I of Gupta et al., "PVT Variations Aware Robust
Transistor Sizing for Power-Delay Optimal CMOS Digital Circuit Design" (ISCAS 2019).
"""

import math
from dataclasses import dataclass
from numbers import Integral

import numpy as np

INERTIA = (0.9, 0.4)
PULL = 1.5
CLAMP = 0.2


class ObjectiveError(ValueError):
    pass


@dataclass(frozen=True)
class Epoch:
    """Counts of one epoch. Epoch 0 is the initial swarm or set of food sources.

    candidates are the points asked for, evaluations the new ones sent to the objective, and
    rejected those of the new ones that came back as inf.
    """

    epoch: int
    best: float
    candidates: int
    evaluations: int
    rejected: int
    scouts: int = 0


@dataclass(frozen=True)
class Result:
    best: tuple[float, ...]
    value: float
    history: tuple[Epoch, ...]

    @property
    def candidates(self) -> int:
        return sum(epoch.candidates for epoch in self.history)

    @property
    def evaluations(self) -> int:
        return sum(epoch.evaluations for epoch in self.history)

    @property
    def rejected(self) -> int:
        return sum(epoch.rejected for epoch in self.history)


class _Evaluator:
    """Snaps a batch of positions, evaluates the points not seen before and keeps the best."""

    def __init__(self, objective, dimension, snap, callback):
        self.objective = objective
        self.dimension = dimension
        self.snap = snap
        self.callback = callback
        self.cache = {}
        self.best = None
        self.value = math.inf
        self.history = []
        self.candidates = self.evaluations = self.rejected = 0

    def __call__(self, positions):
        points = np.array([self._snapped(position) for position in positions])
        keys = [tuple(point.tolist()) for point in points]
        new = list(dict.fromkeys(key for key in keys if key not in self.cache))
        if new:
            values = self._evaluate(np.array(new))
            self.cache.update(zip(new, values))
            self.rejected += values.count(math.inf)
        self.candidates += len(keys)
        self.evaluations += len(new)

        values = np.array([self.cache[key] for key in keys])
        for point, value in zip(points, values):
            if self.best is None or value < self.value:
                self.best, self.value = point, float(value)
        return points, values

    def _snapped(self, position):
        point = np.asarray(self.snap(position.copy()) if self.snap else position, dtype=float)
        if point.shape != (self.dimension,):
            raise ValueError(f"snap returned shape {point.shape} for a point of {self.dimension} variables")
        return point

    def _evaluate(self, batch):
        values = np.asarray(self.objective(batch), dtype=float)
        if values.shape != (len(batch),):
            raise ObjectiveError(f"the objective returned values of shape {values.shape} for {len(batch)} candidates")
        if np.isnan(values).any() or (values == -math.inf).any():
            raise ObjectiveError("the objective returned NaN or -inf, and only +inf may mark a rejected candidate")
        return values.tolist()

    def close(self, epoch, scouts=0):
        record = Epoch(epoch, self.value, self.candidates, self.evaluations, self.rejected, scouts)
        self.history.append(record)
        self.candidates = self.evaluations = self.rejected = 0
        if self.callback:
            self.callback(record)

    def result(self):
        return Result(tuple(self.best.tolist()), self.value, tuple(self.history))


def _bounds(lower, upper):
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    if lower.ndim != 1 or lower.size == 0 or lower.shape != upper.shape:
        raise ValueError(f"bounds must be two lists of equal length, not {lower.shape} and {upper.shape}")
    if not (np.isfinite(lower).all() and np.isfinite(upper).all() and (lower < upper).all()):
        raise ValueError("bounds must be finite with every lower bound below its upper bound")
    return lower, upper


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, not {value!r}")


def _place(position, start, lower, upper):
    """Put start in the first row. The random draws are kept, so the other rows do not move."""
    if start is None:
        return
    point = np.asarray(start, dtype=float)
    if point.shape != lower.shape or (point < lower).any() or (point > upper).any():
        raise ValueError(f"start {start!r} is not a point inside the bounds")
    position[0] = point


def _last(epochs, stop_after):
    if stop_after is None:
        return epochs
    _count("stop_after", stop_after, 0)
    return min(epochs, stop_after)


def pso(objective, lower, upper, *, particles=20, epochs=40, seed=None, snap=None, callback=None,
        stop_after=None, start=None) -> Result:
    """Minimise objective over the box [lower, upper] with a particle swarm.

    objective takes a 2-D array of points, one a row, and returns one value per point, with
    math.inf for a rejected point. seed is an int or a numpy Generator, and snap maps a position
    to the point that is evaluated. callback receives each Epoch as it closes. stop_after ends the
    run after that many epochs of the schedule of epochs. start, if given, replaces the first random
    particle, so that the initial design is always among the candidates.
    """
    lower, upper = _bounds(lower, upper)
    _count("particles", particles, 2)
    _count("epochs", epochs, 0)
    last = _last(epochs, stop_after)
    rng = np.random.default_rng(seed)
    evaluate = _Evaluator(objective, len(lower), snap, callback)
    span = upper - lower
    reach = CLAMP * span

    # Initial swarm
    position = lower + rng.random((particles, len(lower))) * span
    _place(position, start, lower, upper)
    velocity = rng.uniform(-reach, reach, position.shape)
    own_best, own_value = evaluate(position)
    evaluate.close(0)

    for epoch, inertia in enumerate(np.linspace(*INERTIA, epochs)[:last], start=1):
        swarm_best = own_best[np.argmin(own_value)]
        pull_own = PULL * rng.random(position.shape)
        pull_swarm = PULL * rng.random(position.shape)
        velocity = inertia * velocity + pull_own * (own_best - position) + pull_swarm * (swarm_best - position)
        velocity = np.clip(velocity, -reach, reach)

        # A particle that leaves the box is clipped back onto its wall and keeps its velocity.
        position = np.clip(position + velocity, lower, upper)

        points, values = evaluate(position)
        better = values < own_value
        own_best[better] = points[better]
        own_value[better] = values[better]
        evaluate.close(epoch)

    return evaluate.result()


def _fitness(values):
    return np.where(values >= 0, 1 / (1 + np.abs(values)), 1 + np.abs(values))


def abc(objective, lower, upper, *, sources=20, epochs=40, limit=100, seed=None, snap=None, callback=None,
        stop_after=None, start=None) -> Result:
    """Minimise objective over the box [lower, upper] with an artificial bee colony.

    The arguments are those of pso, with sources food sources in place of particles. A source
    whose trial count exceeds limit is abandoned for a new random one.
    """
    lower, upper = _bounds(lower, upper)
    _count("sources", sources, 2)
    _count("epochs", epochs, 0)
    _count("limit", limit, 1)
    last = _last(epochs, stop_after)
    rng = np.random.default_rng(seed)
    evaluate = _Evaluator(objective, len(lower), snap, callback)
    dimension = len(lower)

    def scatter(count):
        return lower + rng.random((count, dimension)) * (upper - lower)

    def neighbours(chosen):
        # Equation (4) as printed updates u from itself with phi in "[1,1]". We use the usual ABC
        # neighbour instead: one random variable n of x_m moves to x_mn + phi (x_mn - x_kn), with
        # k another source, phi uniform in [-1, 1] and the result clipped to the bounds.
        variable = rng.integers(dimension, size=len(chosen))
        other = rng.integers(sources - 1, size=len(chosen))
        other += other >= chosen
        phi = rng.uniform(-1, 1, len(chosen))
        trial = position[chosen].copy()
        here = position[chosen, variable]
        moved = here + phi * (here - position[other, variable])
        trial[np.arange(len(chosen)), variable] = np.clip(moved, lower[variable], upper[variable])
        return trial

    def settle(chosen, trial, values):
        for source, candidate, value in zip(chosen, trial, values):
            if value < source_value[source]:
                position[source] = candidate
                source_value[source] = value
                trials[source] = 0
            else:
                trials[source] += 1

    # Initial food sources
    position = scatter(sources)
    _place(position, start, lower, upper)
    _, source_value = evaluate(position)
    trials = np.zeros(sources, dtype=int)
    evaluate.close(0)

    for epoch in range(1, last + 1):
        # Employed bees
        chosen = np.arange(sources)
        trial = neighbours(chosen)
        settle(chosen, trial, evaluate(trial)[1])

        # Onlooker bees
        fitness = _fitness(source_value)
        total = fitness.sum()
        # Every source rejected gives a total fitness of zero, so the onlookers then choose evenly.
        probability = fitness / total if total > 0 else np.full(sources, 1 / sources)
        chosen = rng.choice(sources, size=sources, p=probability)
        trial = neighbours(chosen)
        settle(chosen, trial, evaluate(trial)[1])

        # Scouts
        tired = np.flatnonzero(trials > limit)
        if tired.size:
            position[tired] = scatter(tired.size)
            source_value[tired] = evaluate(position[tired])[1]
            trials[tired] = 0
        evaluate.close(epoch, scouts=int(tired.size))

    return evaluate.result()
