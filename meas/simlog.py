"""Counts printed by a logic simulation"""

import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimLogError(Exception):
    """A simulation log that lacks a count or holds a garbled one."""


def counts(text, names):
    """Return {name: count} for each name, printed exactly once as 'name = N' with N >= 0."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SimLogError(f"'{name}' is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise SimLogError(f"'{name}' is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimLogError("no line for " + ", ".join(f"'{name}'" for name in missing))
    return found
