"""PUF figures from the raw responses: bias, flips against enrolment, uniqueness."""

import csv
import itertools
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
