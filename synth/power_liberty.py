#!/usr/bin/env python3
"""Copy a Liberty file for OpenSTA's power report.

OpenSTA adds an input pin's internal_power group that has no when condition
to the pin's conditional groups at full weight, although Liberty uses such a
group only for the states that no condition covers. The copy gives that group
the complement of the other conditions, so each state is counted once.
"""

import re
import sys


class LibertyError(ValueError):
    pass


def group_end(text, start):
    """Index just past the brace that closes the group opened at or after start."""
    depth = 0
    index = text.find("{", start)
    while True:
        if not 0 <= index < len(text):
            raise LibertyError(f"a group from character {start} is not closed")
        char = text[index]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1


def groups(text, start, end, keyword):
    pattern = re.compile(r"\b" + keyword + r"\s*\([^)]*\)\s*\{")
    found = []
    position = start
    while True:
        match = pattern.search(text, position, end)
        if not match:
            return found
        close = group_end(text, match.start())
        found.append((match.start(), match.end(), close))
        position = close


WHEN = re.compile(r'\bwhen\s*:\s*"([^"]*)"\s*;')


def mend(text):
    """Return the mended text and the number of groups given a condition."""
    if text.count("{") != text.count("}"):
        raise LibertyError("the braces do not pair up")
    edits = []
    for cell_start, cell_body, cell_end in groups(text, 0, len(text), "cell"):
        for pin_start, pin_body, pin_end in groups(text, cell_body, cell_end, "pin"):
            pin_text = text[pin_start:pin_end]
            if not re.search(r'\bdirection\s*:\s*"?input"?\s*;', pin_text):
                continue
            powers = groups(text, pin_body, pin_end, "internal_power")
            conditions, defaults = [], []
            for power_start, power_body, power_end in powers:
                when = WHEN.search(text, power_body, power_end)
                if when:
                    conditions.append(when.group(1))
                else:
                    defaults.append(power_body)
            if not conditions or not defaults:
                continue
            if len(defaults) > 1:
                raise LibertyError(f"{pin_text.split('{')[0].strip()}: more than one internal_power without when")
            rest = " | ".join(f"({condition})" for condition in conditions)
            edits.append((defaults[0], f'\n        when : "!({rest})";'))
    for position, insert in sorted(edits, reverse=True):
        text = text[:position] + insert + text[position:]
    return text, len(edits)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: power_liberty.py LIBERTY OUT")
    with open(sys.argv[1]) as handle:
        text = handle.read()
    if not re.search(r"\blibrary\s*\(", text):
        sys.exit(f"{sys.argv[1]}: no library group")
    try:
        mended, count = mend(text)
    except LibertyError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write(mended)
    print(f"{count} internal_power groups given the complement of their pin's conditions")


if __name__ == "__main__":
    main()
