"""PUF figures from the raw responses: bias, flips against enrolment, uniqueness."""

import csv
import itertools
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

ENROLMENT = "tt_025C_1v80"


class ResponseError(ValueError):
    pass


@dataclass(frozen=True)
class Responses:
    """{condition: {instance: bits}} with every instance at every condition and one word width."""

    words: dict
    width: int

    @property
    def conditions(self) -> list[str]:
        return sorted(self.words)

    @property
    def instances(self) -> list[int]:
        return sorted(self.words[ENROLMENT])


def read_responses(path: Path) -> Responses:
    try:
        with open(path, newline="") as file:
            rows = list(csv.reader(file))
    except OSError as error:
        raise ResponseError(f"cannot read {path}: {error.strerror or error}") from None
    if not rows or rows[0][:2] != ["instance", "condition"] or len(rows[0]) < 3:
        raise ResponseError(f"{path}: the header must be instance, condition, bit0, ...")
    width = len(rows[0]) - 2
    if rows[0][2:] != [f"bit{index}" for index in range(width)]:
        raise ResponseError(f"{path}: the bit columns must be bit0 to bit{width - 1}")

    words = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != width + 2:
            raise ResponseError(f"{path}, line {number}: {len(row)} fields, not {width + 2}")
        instance, condition, *bits = row
        if not instance.isdigit() or not condition or any(bit not in ("0", "1") for bit in bits):
            raise ResponseError(f"{path}, line {number}: cannot read {row}")
        word = words.setdefault(condition, {})
        if int(instance) in word:
            raise ResponseError(f"{path}, line {number}: instance {instance} at {condition} twice")
        word[int(instance)] = tuple(int(bit) for bit in bits)

    if ENROLMENT not in words:
        raise ResponseError(f"{path} holds no enrolment at {ENROLMENT}")
    for condition, word in words.items():
        if set(word) != set(words[ENROLMENT]):
            raise ResponseError(f"{path}: {condition} has other instances than the enrolment")
    if len(words[ENROLMENT]) < 2:
        raise ResponseError(f"{path}: uniqueness needs two instances at least")
    return Responses(words, width)


def bias(responses: Responses, condition: str) -> float:
    bits = [bit for word in responses.words[condition].values() for bit in word]
    return sum(bits) / len(bits)


def flips(responses: Responses, condition: str) -> float:
    """Fraction of bits that differ from the same instance's enrolment."""
    enrolled = responses.words[ENROLMENT]
    differing = sum(a != b for instance, word in responses.words[condition].items() for a, b in zip(word, enrolled[instance]))
    return differing / (len(enrolled) * responses.width)


def uniqueness(responses: Responses) -> float:
    """Mean fractional Hamming distance over all pairs of instances, at enrolment."""
    enrolled = responses.words[ENROLMENT]
    pairs = list(itertools.combinations(sorted(enrolled), 2))
    total = sum(sum(a != b for a, b in zip(enrolled[first], enrolled[second])) for first, second in pairs)
    return total / (len(pairs) * responses.width)


def worst_and_best(responses: Responses) -> tuple[tuple[str, float], tuple[str, float]]:
    """The condition with the most flips and the one with the fewest, enrolment left out. Ties go to the
    first name in sorted order, so the pick never depends on the file's order."""
    rates = [(condition, flips(responses, condition)) for condition in responses.conditions if condition != ENROLMENT]
    if not rates:
        raise ResponseError("no condition besides the enrolment")
    worst = best = rates[0]
    for item in rates[1:]:
        if item[1] > worst[1]:
            worst = item
        if item[1] < best[1]:
            best = item
    return worst, best


# Two-sided 95% intervals
Z95 = statistics.NormalDist().inv_cdf(0.975)


@dataclass(frozen=True)
class Interval:
    value: float
    low: float
    high: float
    size: int


def wilson(count: int, total: int) -> Interval:
    """A binomial fraction with its Wilson score interval."""
    if total < 1 or not 0 <= count <= total:
        raise ResponseError(f"cannot take {count} of {total} as a fraction")
    share = count / total
    scale = 1 + Z95 ** 2 / total
    centre = (share + Z95 ** 2 / (2 * total)) / scale
    half = Z95 * math.sqrt(share * (1 - share) / total + Z95 ** 2 / (4 * total ** 2)) / scale
    return Interval(share, max(0.0, centre - half), min(1.0, centre + half), total)


def uniqueness_interval(responses: Responses) -> Interval:
    """Uniqueness with a jackknife interval over instances, because the pairs share instances and are not
    independent draws."""
    enrolled = responses.words[ENROLMENT]
    instances = sorted(enrolled)
    count = len(instances)
    if count < 3:
        raise ResponseError("the uniqueness interval needs three instances at least")
    distance = {pair: sum(a != b for a, b in zip(enrolled[pair[0]], enrolled[pair[1]]))
                for pair in itertools.combinations(instances, 2)}
    total = sum(distance.values())
    pairs_without_one = (count - 1) * (count - 2) / 2
    own = {instance: 0 for instance in instances}
    for (first, second), value in distance.items():
        own[first] += value
        own[second] += value
    left_out = [(total - own[instance]) / (pairs_without_one * responses.width) for instance in instances]
    centre = statistics.fmean(left_out)
    spread = math.sqrt((count - 1) / count * sum((value - centre) ** 2 for value in left_out))
    value = uniqueness(responses)
    return Interval(value, value - Z95 * spread, value + Z95 * spread, count)


def offset_in_sigma(offset: float, offsets: list[float]) -> tuple[Interval, Interval]:
    """sigma of the offsets and |offset| / sigma, each with a 95% interval from the normal approximation to
    the spread of a sample standard deviation."""
    count = len(offsets)
    if count < 3:
        raise ResponseError("sigma needs three offsets at least")
    sigma = statistics.stdev(offsets)
    if sigma <= 0:
        raise ResponseError("the offsets do not vary")
    relative = Z95 / math.sqrt(2 * (count - 1))
    if relative >= 1:
        raise ResponseError(f"{count} offsets are too few for a sigma interval")
    spread = Interval(sigma, sigma / (1 + relative), sigma / (1 - relative), count)
    ratio = abs(offset) / sigma
    return spread, Interval(ratio, abs(offset) / spread.high, abs(offset) / spread.low, count)


def write_responses(path: Path, words: dict[str, dict[int, tuple[int, ...]]]) -> None:
    """responses.csv: one row per instance and condition, enrolment first, one column per bit. The file
    appears only once it is whole."""
    width = {len(word) for condition in words.values() for word in condition.values()}
    if len(width) != 1:
        raise ResponseError(f"the words have widths {sorted(width)}, not one")
    order = [ENROLMENT] + sorted(condition for condition in words if condition != ENROLMENT)
    partial = Path(path).with_suffix(".partial")
    with open(partial, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["instance", "condition", *(f"bit{index}" for index in range(width.pop()))])
        for condition in order:
            for instance, word in sorted(words[condition].items()):
                writer.writerow([instance, condition, *word])
    partial.replace(path)
