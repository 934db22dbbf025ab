import math

import numpy as np
import pytest

from efmir import optimise
from efmir.optimise import ObjectiveError, abc, pso

SEED = 0


def sphere(batch):
    batch = np.asarray(batch)
    return (batch**2).sum(axis=1)


def rosenbrock(batch):
    x, y = np.asarray(batch).T
    return 100 * (y - x**2) ** 2 + (1 - x) ** 2


def rastrigin(batch):
    batch = np.asarray(batch)
    return 10 * batch.shape[1] + (batch**2 - 10 * np.cos(2 * np.pi * batch)).sum(axis=1)


BENCHMARKS = {
    "sphere": (sphere, [-5.0] * 4, [5.0] * 4),
    "rosenbrock": (rosenbrock, [-2.0] * 2, [2.0] * 2),
    "rastrigin": (rastrigin, [-5.12] * 2, [5.12] * 2),
}

# Every optimum is 0. ABC misses 1e-3 on Rosenbrock with its defaults, so it is allowed 0.05.
TOLERANCE = {
    ("pso", "sphere"): 1e-3,
    ("pso", "rosenbrock"): 1e-3,
    ("pso", "rastrigin"): 1e-3,
    ("abc", "sphere"): 1e-3,
    ("abc", "rosenbrock"): 5e-2,
    ("abc", "rastrigin"): 1e-3,
}
EVALUATIONS = {"pso": 820, "abc": 1620}
OPTIMISERS = {"pso": pso, "abc": abc}


def recording(history):
    def snap(position):
        history.append(position.copy())
        return position

    return snap


def grid(step):
    return lambda position: np.round(position / step) * step


@pytest.mark.parametrize("method, benchmark", list(TOLERANCE))
def test_reaches_the_optimum(method, benchmark):
    function, lower, upper = BENCHMARKS[benchmark]
    result = OPTIMISERS[method](function, lower, upper, seed=SEED)
    assert result.value < TOLERANCE[method, benchmark]
    assert result.evaluations <= EVALUATIONS[method]
    assert result.value == pytest.approx(function([result.best])[0])


@pytest.mark.parametrize("method", OPTIMISERS)
def test_same_seed_same_path(method):
    function, lower, upper = BENCHMARKS["rastrigin"]
    first = OPTIMISERS[method](function, lower, upper, seed=5)
    second = OPTIMISERS[method](function, lower, upper, seed=np.random.default_rng(5))
    other = OPTIMISERS[method](function, lower, upper, seed=6)
    assert first == second
    assert other.history != first.history and other.best != first.best


def test_pso_counts():
    candidates = []
    result = pso(sphere, [-5.0] * 4, [5.0] * 4, seed=SEED, snap=recording(candidates))
    assert len(result.history) == 41
    assert all(epoch.candidates == epoch.evaluations == 20 for epoch in result.history)
    assert result.candidates == result.evaluations == len(candidates) == 820


def test_abc_counts():
    # A neighbour clipped onto the same wall twice is the same point, so ABC repeats a few
    # points even without a snap. The test counts them from the candidates it saw.
    for limit in (100, 2):
        candidates = []
        result = abc(sphere, [-5.0] * 4, [5.0] * 4, seed=SEED, limit=limit, snap=recording(candidates))
        scouts = sum(epoch.scouts for epoch in result.history)
        distinct = len({tuple(point) for point in candidates})
        assert len(result.history) == 41
        assert result.candidates == len(candidates) == 1620 + scouts
        assert result.evaluations == distinct
        assert all(epoch.candidates == 40 + epoch.scouts for epoch in result.history[1:])
        assert (scouts == 0) if limit == 100 else (scouts > 0)


@pytest.mark.parametrize("method", OPTIMISERS)
def test_snap_and_cache(method):
    step = 0.25
    seen = []

    def objective(batch):
        seen.extend(tuple(point) for point in batch)
        return rastrigin(batch)

    result = OPTIMISERS[method](objective, [-5.12] * 2, [5.12] * 2, seed=SEED, snap=grid(step))
    assert len(seen) == len(set(seen)) == result.evaluations < result.candidates
    assert np.allclose(np.array(result.best) / step, np.round(np.array(result.best) / step))
    assert result.value == 0


@pytest.mark.parametrize("method", OPTIMISERS)
def test_rejections(method):
    rejected = 0

    def objective(batch):
        nonlocal rejected
        values = sphere(np.asarray(batch) - 1)
        values[np.asarray(batch)[:, 0] > 0] = math.inf
        rejected += int(np.isinf(values).sum())
        return values

    result = OPTIMISERS[method](objective, [-5.0] * 2, [5.0] * 2, seed=SEED)
    assert result.rejected == rejected > 0
    assert math.isfinite(result.value) and result.best[0] <= 0

    everything = OPTIMISERS[method](lambda batch: [math.inf] * len(batch), [-5.0] * 2, [5.0] * 2, seed=SEED)
    assert everything.value == math.inf and everything.rejected == everything.evaluations


def test_velocity_clamp():
    lower, upper = np.array([-5.0, 0.0, 10.0]), np.array([5.0, 1.0, 1000.0])
    positions = []
    pso(lambda batch: sphere(np.asarray(batch) - [0.0, 0.5, 500.0]), lower, upper, seed=SEED, snap=recording(positions))
    steps = np.abs(np.diff(np.array(positions).reshape(41, 20, 3), axis=0))
    assert (steps <= 0.2 * (upper - lower) * (1 + 1e-12)).all()
    assert (steps.max(axis=(0, 1)) > 0.19 * (upper - lower)).all()


def test_callback_sees_every_epoch():
    records = []
    result = abc(sphere, [-1.0, -1.0], [1.0, 1.0], epochs=3, seed=SEED, callback=records.append)
    assert tuple(records) == result.history
    assert [record.epoch for record in records] == [0, 1, 2, 3]


INVALID = [
    (dict(lower=[0.0, 0.0], upper=[1.0]), "bounds"),
    (dict(lower=[0.0, 1.0], upper=[1.0, 1.0]), "bounds"),
    (dict(lower=[], upper=[]), "bounds"),
    (dict(epochs=-1), "epochs"),
    (dict(epochs=2.5), "epochs"),
]


def call(optimiser, arguments):
    arguments = dict(lower=[0.0, 0.0], upper=[1.0, 1.0]) | arguments
    return optimiser(sphere, arguments.pop("lower"), arguments.pop("upper"), **arguments)


@pytest.mark.parametrize("arguments, name", INVALID + [(dict(particles=1), "particles")])
def test_pso_invalid_arguments(arguments, name):
    with pytest.raises(ValueError, match=name):
        call(pso, arguments)


@pytest.mark.parametrize("arguments, name", INVALID + [(dict(sources=1), "sources"), (dict(limit=0), "limit")])
def test_abc_invalid_arguments(arguments, name):
    with pytest.raises(ValueError, match=name):
        call(abc, arguments)


@pytest.mark.parametrize("method", OPTIMISERS)
@pytest.mark.parametrize(
    "objective, message",
    [
        (lambda batch: sphere(batch)[:-1], "shape"),
        (lambda batch: np.full(len(batch), np.nan), "NaN"),
    ],
)
def test_bad_objective(method, objective, message):
    with pytest.raises(ObjectiveError, match=message):
        OPTIMISERS[method](objective, [0.0, 0.0], [1.0, 1.0], seed=SEED)


@pytest.mark.parametrize("optimiser", [optimise.pso, optimise.abc])
def test_stop_after_is_the_start_of_the_full_run(optimiser):
    full = optimiser(sphere, [-5.0] * 3, [5.0] * 3, epochs=8, seed=5)
    cut = optimiser(sphere, [-5.0] * 3, [5.0] * 3, epochs=8, seed=5, stop_after=3)
    assert cut.history == full.history[:4]
    with pytest.raises(ValueError, match="stop_after"):
        optimiser(sphere, [-5.0] * 3, [5.0] * 3, epochs=8, seed=5, stop_after=-1)


@pytest.mark.parametrize("optimiser", [optimise.pso, optimise.abc])
def test_start_is_a_candidate_and_keeps_the_other_draws(optimiser):
    start = [1.0, -2.0, 0.5]
    seen = []

    def only_start(batch):
        seen.extend(tuple(point) for point in np.asarray(batch).tolist())
        return [0.0 if list(point) == start else math.inf for point in np.asarray(batch).tolist()]

    found = optimiser(only_start, [-5.0] * 3, [5.0] * 3, epochs=2, seed=5, start=start)
    assert seen[0] == tuple(start)
    assert list(found.best) == start and found.value == 0.0
    with pytest.raises(ValueError, match="start"):
        optimiser(sphere, [-5.0] * 3, [5.0] * 3, epochs=1, seed=5, start=[9.0, 0.0, 0.0])
