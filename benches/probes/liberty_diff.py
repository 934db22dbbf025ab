#!/usr/bin/env python3
"""Entry-by-entry difference of two Liberty files that efmir lib wrote.

Usage: liberty_diff.py OLD.lib NEW.lib

Delay, slew and constraint entries may move by 1% or 1 ps, whichever is larger,
and energy, capacitance and leakage entries by 2%. Every entry past its limit
is printed, then the largest change of each kind, and the exit status is 1 when
any entry is past its limit or the two files hold different entries.
"""

import re
import sys

TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
TIME_SHARE, TIME_FLOOR_NS = 0.01, 0.001
OTHER_SHARE = 0.02

TOKEN = re.compile(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+')


class DiffError(ValueError):
    pass


def entries(text: str) -> dict[str, list[float]]:
    """Every numeric attribute and table of a Liberty file, keyed by its group path. A timing or power
    group is named by its related pin, type and condition, which it states inside."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL).replace("\\\n", " ")
    tokens = TOKEN.findall(text)
    found, stack, position, serial = {}, [], 0, 0

    def path(last: str) -> str:
        return "/".join(name for name, _ in stack) + "/" + last

    while position < len(tokens):
        word = tokens[position]
        if word == "}":
            if not stack:
                raise DiffError("a closing brace has no group")
            name, attributes = stack.pop()
            if name.startswith("#"):
                label = name[1:].split("#")[0] + "[" + ",".join(attributes.get(key, "") for key in
                                                            ("related_pin", "timing_type", "when")) + "]"
                prefix = "/".join(group for group, _ in stack) + "/" + name + "/"
                for key in [key for key in found if key.startswith(prefix)]:
                    found[key.replace(prefix, prefix[:-len(name) - 1] + label + "/", 1)] = found.pop(key)
            position += 1
            continue
        if position + 1 >= len(tokens):
            raise DiffError(f"the file ends inside '{word}'")
        following = tokens[position + 1]
        if following == ":":
            end = position + 3
            if end >= len(tokens) or tokens[end] != ";":
                raise DiffError(f"attribute {word} has no end")
            value = " ".join(token.strip('"') for token in tokens[position + 2:end])
            if stack:
                stack[-1][1][word] = value
            if re.fullmatch(r"[-+0-9.eE]+", value):
                found[path(word)] = [float(value)]
            position = end + 1
        elif following == "(":
            close = tokens.index(")", position)
            arguments = [token.strip('"') for token in tokens[position + 2:close] if token != ","]
            after = tokens[close + 1] if close + 1 < len(tokens) else ";"
            if after == "{":
                if word in ("timing", "internal_power", "leakage_power"):
                    serial += 1
                    stack.append((f"#{word}#{serial}", {}))
                else:
                    stack.append((f"{word}({','.join(arguments)})", {}))
                position = close + 2
            else:
                if word in ("values", "index_1", "index_2"):
                    try:
                        numbers = [float(number) for argument in arguments for number in argument.split(",") if number.strip()]
                    except ValueError:
                        raise DiffError(f"{path(word)} holds a value that is no number") from None
                    found[path(word)] = numbers
                position = close + 2 if after == ";" else close + 1
        else:
            raise DiffError(f"cannot read '{word} {following}'")
    if stack:
        raise DiffError(f"group {stack[-1][0]} is never closed")
    return found


def limit(key: str, old: float) -> float:
    kind = key.split("/")[-2].split("(")[0] if key.endswith("values") else key.split("/")[-1]
    if kind in TIME_KINDS:
        return max(TIME_SHARE * abs(old), TIME_FLOOR_NS)
    return OTHER_SHARE * abs(old)


def compare(old: dict, new: dict) -> tuple[list[str], dict[str, tuple[float, str]]]:
    if set(old) != set(new):
        missing = sorted(set(old) ^ set(new))
        raise DiffError(f"the files hold different entries, such as {missing[0]}")
    misses, largest = [], {}
    for key in sorted(old):
        if len(old[key]) != len(new[key]):
            raise DiffError(f"{key} has {len(old[key])} values in one file and {len(new[key])} in the other")
        for index, (before, after) in enumerate(zip(old[key], new[key])):
            if key.endswith(("index_1", "index_2")) and before != after:
                raise DiffError(f"{key} differs: the tables are not on one grid")
            moved = abs(after - before)
            share = moved / limit(key, before) if limit(key, before) else (0.0 if moved == 0 else float("inf"))
            kind = key.split("/")[-2].split("(")[0] if key.endswith("values") else key.split("/")[-1]
            if share > largest.get(kind, (-1.0, ""))[0]:
                largest[kind] = (share, f"{key}[{index}] {before:g} -> {after:g}")
            if share > 1:
                misses.append(f"{key}[{index}] {before:g} -> {after:g}")
    return misses, largest


def main(arguments: list[str]) -> int:
    if len(arguments) != 2 or arguments[0] in ("-h", "--help"):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 0 if arguments[:1] in (["-h"], ["--help"]) else 2
    try:
        old, new = (entries(open(path).read()) for path in arguments)
        misses, largest = compare(old, new)
    except (OSError, DiffError) as error:
        print(f"liberty_diff: {error}", file=sys.stderr)
        return 1
    for line in misses:
        print(f"past the limit: {line}")
    for kind, (share, where) in sorted(largest.items()):
        print(f"largest {kind}: {share:.2f} of its limit, {where}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
