#!/usr/bin/env python3
"""Finger merge of an extracted netlist."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MOS_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
KEPT_PARAMETERS = ("pre_layout",)
JUNCTIONS = ("ad", "as", "pd", "ps")

# The kit's PCells give an end diffusion 0.34 um of its own and a diffusion between two fingers
# 0.38 um, which Magic splits half and half between the fingers. A terminal whose area is more
# than this length times the finger width is therefore an end, and every drawn device has two.
END_LENGTH = 0.265e-6

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
NAME = re.compile(r"[\w.\[\]<>:/#$-]+")


class MergeError(Exception):
    pass


def number(text, where):
    found = NUMBER.fullmatch(text)
    if not found:
        raise MergeError(f"{where}: '{text}' is no number")
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def show(value, scale, suffix):
    return f"{value / scale:.8g}{suffix}"


@dataclass
class Finger:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict
    kept: dict
    where: str

    def key(self):
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), self.values["l"],
                self.values["w"], tuple(sorted(self.kept.items())))

    def shorted(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def ends(self):
        return sum(self.values[area] > END_LENGTH * self.values["w"] for area in ("ad", "as"))


@dataclass
class Netlist:
    name: str = ""
    ports: list = field(default_factory=list)
    before: list = field(default_factory=list)
    body: list = field(default_factory=list)
    after: list = field(default_factory=list)


def logical_lines(text, path):
    """Join continuation lines, keeping the number of each line's first piece."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].startswith("*"):
                raise MergeError(f"{path}:{line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((line_number, raw.rstrip()))
    return lines


def parameters(tokens, where):
    found = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not value or not re.fullmatch(r"[A-Za-z_]\w*", key):
            raise MergeError(f"{where}: '{token}' is no name=value parameter")
        if key.lower() in found:
            raise MergeError(f"{where}: parameter {key} given twice")
        found[key.lower()] = value
    return found


def check_element(tokens, where):
    """Refuse an element line that is not a two-terminal R or C or a subcircuit call."""
    kind = tokens[0][0].upper()
    if kind in "RC":
        if len(tokens) < 4 or "=" in "".join(tokens[:4]) or not all(NAME.fullmatch(token) for token in tokens[:3]):
            raise MergeError(f"{where}: {tokens[0]} needs two nets and a value")
        number(tokens[3], where)
        parameters(tokens[4:], where)
    elif kind == "X":
        words = [token for token in tokens if "=" not in token]
        if len(words) < 3 or tokens[:len(words)] != words or not all(NAME.fullmatch(word) for word in words):
            raise MergeError(f"{where}: {tokens[0]} needs its nets, its model and then its parameters")
        parameters(tokens[len(words):], where)
    else:
        raise MergeError(f"{where}: unexpected element {tokens[0]}")


def finger(tokens, where):
    model = tokens[5]
    if len([token for token in tokens if "=" not in token]) != 6:
        raise MergeError(f"{where}: a {model} needs four nets")
    given = parameters(tokens[6:], where)
    unknown = sorted(set(given) - set(MOS_PARAMETERS) - set(KEPT_PARAMETERS))
    if unknown:
        raise MergeError(f"{where}: unexpected parameter {', '.join(unknown)} on a {model}")
    missing = [key for key in MOS_PARAMETERS if key not in given]
    if missing:
        raise MergeError(f"{where}: {model} lacks {', '.join(missing)}")
    values = {key: number(given[key], where) for key in MOS_PARAMETERS}
    if values["w"] <= 0 or values["l"] <= 0 or min(values.values()) < 0:
        raise MergeError(f"{where}: {model} has a size that is zero or negative")
    kept = {key: given[key] for key in KEPT_PARAMETERS if key in given}
    return Finger(tokens[0], *tokens[1:6], values, kept, where)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MergeError(f"can't read {path}: {error.strerror}") from None
    netlist = Netlist()
    state = "before"
    for line_number, line in logical_lines(text, path):
        where = f"{path}:{line_number}"
        tokens = line.split()

        # keep comments and blank lines where they stand
        if not tokens or tokens[0].startswith("*"):
            getattr(netlist, state).append(line)
            continue

        # take the one subcircuit's frame
        card = tokens[0].lower()
        if card == ".subckt":
            if state != "before":
                raise MergeError(f"{where}: a second .subckt")
            if len(tokens) < 3 or not all(NAME.fullmatch(word) for word in tokens[1:]):
                raise MergeError(f"{where}: garbled .subckt line")
            netlist.name, netlist.ports, state = tokens[1], tokens[2:], "body"
            continue
        if card == ".ends":
            if state != "body" or len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != netlist.name.lower()):
                raise MergeError(f"{where}: .ends without its .subckt")
            state = "after"
            continue
        if card == ".global" and state == "before":
            netlist.before.append(line)
            continue
        if card == ".end" and len(tokens) == 1 and state == "after":
            netlist.after.append(line)
            continue
        if state != "body":
            raise MergeError(f"{where}: unexpected line outside the .subckt: {line.strip()[:60]}")

        # check every element, and take the kit's MOS apart
        check_element(tokens, where)
        words = [token for token in tokens if "=" not in token]
        if tokens[0][0].upper() == "X" and words[-1] in MOS_MODELS:
            netlist.body.append(finger(tokens, where))
        else:
            netlist.body.append(line)
    if state != "after":
        raise MergeError(f"{path}: no complete .subckt")
    return netlist


def drawn_devices(group):
    """Count the drawn devices of one group of parallel fingers, from the ends of their diffusions."""
    ends = sum(one.ends() for one in group)
    count = ends // 2
    if ends % 2 or not count or len(group) % count:
        first = group[0]
        raise MergeError(f"{first.where}: {len(group)} fingers of {first.model} on {first.drain} {first.gate} "
                         f"{first.source} {first.bulk} show {ends} diffusion ends, which make no whole number of equal devices")
    return count


def mean_junctions(group):
    """Average the fingers' diffusion areas and perimeters, as drain and source of the first finger."""
    first = group[0]
    sums = dict.fromkeys(JUNCTIONS, 0.0)
    for one in group:
        same = one.drain == first.drain and one.source == first.source
        sums["ad"] += one.values["ad" if same else "as"]
        sums["pd"] += one.values["pd" if same else "ps"]
        sums["as"] += one.values["as" if same else "ad"]
        sums["ps"] += one.values["ps" if same else "pd"]
    return {key: value / len(group) for key, value in sums.items()}


def device_line(name, first, size, junction):
    return " ".join([name, first.drain, first.gate, first.source, first.bulk, first.model,
                     f"ad={show(junction['ad'], 1e-12, 'p')}", f"pd={show(junction['pd'], 1e-6, 'u')}",
                     f"as={show(junction['as'], 1e-12, 'p')}", f"ps={show(junction['ps'], 1e-6, 'u')}",
                     f"w={show(first.values['w'], 1e-6, 'u')}", f"l={show(first.values['l'], 1e-6, 'u')}",
                     f"m={size}", *(f"{key}={value}" for key, value in first.kept.items())])


def merge(netlist):
    """Return the merged netlist's text and a count of what was done."""
    fingers = [element for element in netlist.body if isinstance(element, Finger)]
    groups = {}
    for one in fingers:
        if not one.shorted():
            groups.setdefault(one.key(), []).append(one)

    # Write each drawn device as copies of one finger (m), each with the group's mean junctions.
    # The kit's device with ng in place of m draws the same current as its fingers but splits
    # its bulk capacitance otherwise between drain and source, so only m stays equal to them.
    lines_at = {}
    devices = 0
    for group in groups.values():
        count = drawn_devices(group)
        size = len(group) // count
        junction = mean_junctions(group)
        for start in range(0, len(group), size):
            lines_at[id(group[start])] = device_line(group[start].name, group[0], size, junction)
        devices += count

    # write each device where its first finger stood, and everything else as it was
    body = []
    for element in netlist.body:
        if not isinstance(element, Finger):
            body.append(element)
        elif id(element) in lines_at:
            body.append(lines_at[id(element)])
    title = f"* {netlist.name}, extracted by Magic, with the fingers of each drawn device merged"
    before = [line for line in netlist.before if not line.startswith(f"* {netlist.name}, extracted by")]
    text = "\n".join([title, *before, f".subckt {netlist.name} {' '.join(netlist.ports)}", *body,
                      f".ends {netlist.name}", *netlist.after]) + "\n"
    counts = {"fingers": len(fingers), "devices": devices, "dropped": sum(one.shorted() for one in fingers),
              "farads": sum(number(line.split()[3], "capacitor") for line in body if line[:1] in ("C", "c"))}
    return text, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of each drawn device in Magic's extracted netlist.")
    parser.add_argument("source", help="Magic's netlist of one cell (signoff extract writes build/extracted/CELL.spice)")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        netlist = read(args.source)
        text, counts = merge(netlist)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text(text)
    print(f"merge: {netlist.name}: {counts['fingers']} MOS fingers into {counts['devices']} devices, "
          f"{counts['dropped']} shorted dummies dropped, {counts['farads'] * 1e15:.6g} fF of wiring kept, "
          f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
