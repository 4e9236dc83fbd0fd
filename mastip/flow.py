"""Readers of the logic flow's reports and of the lock case's switching activity."""

import math
import re
from collections import defaultdict
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ARRAY_WORD = re.compile(r"^(?P<name>\w+)\[(?P<word>\d+)\]$")
RANGE = re.compile(r"^\[(?P<msb>\d+):(?P<lsb>\d+)\]$")


class FlowError(RuntimeError):
    pass


def number(text, what):
    """A finite float, or FlowError naming what was expected."""
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def one_match(pattern, text, what):
    """The single group of the last line that matches; FlowError if none does."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the report")
    return found[-1]


def read_timing(text):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    return {
        "setup": number(one_match(r"^worst slack max (\S+)\s*$", text, "setup slack"), "setup slack"),
        "hold": number(one_match(r"^worst slack min (\S+)\s*$", text, "hold slack"), "hold slack"),
    }


def read_power(text):
    """Total power in mW from report_power's Total row."""
    row = one_match(r"^Total((?:\s+\S+){4})\s+\S+%\s*$", text, "report_power Total row")
    return number(row.split()[3], "total power") * 1e3


def read_figures(text, names):
    """`name = number` lines that the report script printed, each required."""
    return {name: number(one_match(rf"^{re.escape(name)} = (\S+)\s*$", text, name), name) for name in names}


def read_route_violations(text):
    """Violations left by the last iteration of detailed routing."""
    count = one_match(r"Number of violations = (\S+?)\.?\s*$", text, "detailed-route violation count")
    value = number(count, "route violations")
    if value != int(value) or value < 0:
        raise FlowError(f"route violations: {count!r} is not a count")
    return int(value)


def read_vcd(path, root):
    """Value changes of every bit under the module scope `root` of a VCD file.

    Returns (start_s, end_s, {key: [(time_s, value), ...]}) where key is the bit's name below
    root, as the flattened netlist names it (modulator.acc1[3], range_word[37]).
    """
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    scopes, ids, arrays = [], defaultdict(list), defaultdict(int)
    changes = {}
    times = []
    time, unit = None, None
    lines = iter(path.read_text().splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            while "$end" not in words:
                words += next(lines).split()
            unit = timescale(" ".join(words[1:words.index("$end")]))
        elif words[0] == "$scope":
            scopes.append((words[1], words[2]))
        elif words[0] == "$upscope":
            scopes.pop()
        elif words[0] == "$var":
            name = ".".join(scope for _, scope in scopes)
            inside = name == root or name.startswith(root + ".")
            if inside and all(kind == "module" for kind, _ in scopes[len(root.split(".")):]):
                prefix = name[len(root) + 1:]
                reference = words[4].lstrip("\\")
                bits = int(words[2])
                span = words[5] if len(words) > 6 and words[5].startswith("[") else None
                ids[words[3]].append(((prefix + "." if prefix else "") + reference, bits, span))
        elif words[0] == "$enddefinitions":
            break
    if unit is None:
        raise FlowError(f"{path}: no $timescale")
    if not ids:
        raise FlowError(f"{path}: no variables under {root}")
    for line in lines:
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time = int(line[1:]) * unit
            times.append(time)
        elif time is None:
            # Parameter values come ahead of the first time stamp
            continue
        elif line[0] in "01xzXZ":
            if line[1:] in ids:
                changes.setdefault(line[1:], []).append((time, line[0]))
        elif line[0] in "bB":
            value, code = line[1:].split()
            if code in ids:
                changes.setdefault(code, []).append((time, value))
    if len(times) < 2 or times[-1] <= times[0]:
        raise FlowError(f"{path}: no time span")

    # Expand buses and array words into bits
    for code, names in ids.items():
        for reference, _, _ in names:
            word = ARRAY_WORD.match(reference.rpartition(".")[2])
            if word:
                key = reference.rpartition(".")[0] + "." + word["name"] if "." in reference else word["name"]
                arrays[key] = max(arrays[key], int(word["word"]) + 1)
    bits = {}
    for code, names in ids.items():
        for reference, width, span in names:
            for offset, bit in enumerate(bit_names(reference, width, span, arrays)):
                bits[bit] = [(when, value_bit(value, width, offset)) for when, value in changes.get(code, [])]
    return times[0], times[-1], bits


def timescale(text):
    """Seconds per VCD time step, from a $timescale body such as `1ps` or `10 ns`."""
    match = re.fullmatch(r"\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*", text)
    if not match:
        raise FlowError(f"timescale {text!r}")
    scale = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    return int(match[1]) * scale[match[2]]


def bit_names(reference, width, span, arrays):
    """Netlist names of a VCD variable's bits, LSB first."""
    if width == 1 and span is None:
        return [reference]
    lsb = 0
    if span:
        match = RANGE.match(span)
        if not match:
            raise FlowError(f"{reference}: range {span!r}")
        lsb = min(int(match["msb"]), int(match["lsb"]))
    head, _, leaf = reference.rpartition(".")
    word = ARRAY_WORD.match(leaf)
    if word:
        # An unpacked array is flattened with word 0 in the top bits
        name = (head + "." if head else "") + word["name"]
        base = (arrays[name] - 1 - int(word["word"])) * width
        return [f"{name}[{base + index}]" for index in range(width)]
    return [f"{reference}[{lsb + index}]" for index in range(width)]


def value_bit(value, width, offset):
    """Bit `offset` (from the LSB) of a VCD value, extended as VCD extends it."""
    if len(value) < width:
        fill = value[0] if value[0] in "xXzZ" else "0"
        value = fill * (width - len(value)) + value
    return value[width - 1 - offset]


def activity(changes, start, end, period):
    """(transitions per period, share of time at 1) of one bit over [start, end]."""
    span = end - start
    if span <= 0 or period <= 0:
        raise FlowError("activity window is empty")
    level, since, high, toggles = None, start, 0, 0
    for when, value in changes:
        when = min(max(when, start), end)
        if level == "1":
            high += when - since
        if value in "01":
            if level in ("0", "1") and value != level:
                toggles += 1
            level = value
        else:
            level = None
        since = when
    if level == "1":
        high += end - since
    return toggles * period / span, high / span
