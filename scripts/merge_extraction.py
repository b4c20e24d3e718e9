#!/usr/bin/env python3
"""Merges a flat Magic extraction: parallel MOS fingers and MIM units, parallel C, shorted dummies."""
import os
import re
import sys
from collections import OrderedDict

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
MIM_MODEL = re.compile(r"^sky130_fd_pr__cap_mim_m[34]_[12]$", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
# geometry that sums over fingers; multiplicity that counts them
AREAS = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult", "mf")


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def fmt(value):
    return f"{value:.10g}"


def logical_lines(path):
    """Lines with '+' continuations joined, each with its first line number."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as err:
        raise MergeError(f"cannot read {path}: {err.strerror}") from None
    lines = []
    for number_, text in enumerate(raw, 1):
        if text.startswith("+"):
            if not lines:
                raise MergeError(f"{path}:{number_}: continuation with no line before it")
            lines[-1][1] += " " + text[1:].strip()
        else:
            lines.append([number_, text.strip()])
    return lines


def split_params(tokens, where):
    """Nodes and model before the first k=v token, then the parameters (keys in lower case)."""
    head, params = [], OrderedDict()
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise MergeError(f"{where}: garbled parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise MergeError(f"{where}: {token!r} after the parameters")
        else:
            head.append(token)
    return head, params


def count_of(params, where):
    """Instances a line stands for: its m, mult or mf (all equal where given), else 1."""
    counts = {number(params[k], where) for k in COUNTS if k in params}
    if len(counts) > 1:
        raise MergeError(f"{where}: m, mult and mf differ")
    count = counts.pop() if counts else 1.0
    if count != int(count) or count < 1:
        raise MergeError(f"{where}: multiplicity {count} is not a whole number")
    return int(count)


class Subckt:
    def __init__(self, line):
        self.line = line
        self.mos = OrderedDict()
        self.mim = OrderedDict()
        self.caps = OrderedDict()
        self.dropped = 0
        self.read = {"mos": 0, "mim": 0, "c": 0}

    def add_device(self, tokens, where):
        head, params = split_params(tokens[1:], where)
        if len(head) < 2:
            raise MergeError(f"{where}: no nodes and model")
        nodes, model = head[:-1], head[-1]
        if MOS_MODEL.match(model):
            self.add_mos(tokens[0], nodes, model, params, where)
        elif MIM_MODEL.match(model):
            self.add_mim(tokens[0], nodes, model, params, where)
        else:
            raise MergeError(f"{where}: unknown device type {model!r}")

    def key_params(self, params, where, skip):
        if "w" not in params or "l" not in params:
            raise MergeError(f"{where}: no w or l")
        return tuple(sorted((k, number(v, where) if k in ("w", "l") else v)
                            for k, v in params.items() if k not in skip))

    def add_mos(self, name, nodes, model, params, where):
        if len(nodes) != 4:
            raise MergeError(f"{where}: a MOS has 4 nodes, not {len(nodes)}")
        self.read["mos"] += 1
        d, g, s, b = (node.lower() for node in nodes)
        if len({d, g, s, b}) == 1:
            self.dropped += 1
            return
        count = count_of(params, where)
        areas = {k: number(params.get(k, "0"), where) for k in AREAS}
        key = (model.lower(), g, b, frozenset((d, s)), self.key_params(params, where, AREAS + COUNTS))
        group = self.mos.setdefault(key, {"name": name, "nodes": nodes, "model": model,
                                          "params": params, "count": 0, "area": {}, "perim": {}})
        group["count"] += count
        # each finger's areas to the net its side touches (a finger may be drawn swapped)
        for net, area, perim in ((d, areas["ad"], areas["pd"]), (s, areas["as"], areas["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + count * area
            group["perim"][net] = group["perim"].get(net, 0.0) + count * perim

    def add_mim(self, name, nodes, model, params, where):
        if len(nodes) != 2:
            raise MergeError(f"{where}: a MIM has 2 nodes, not {len(nodes)}")
        self.read["mim"] += 1
        top, bottom = (node.lower() for node in nodes)
        if top == bottom:
            self.dropped += 1
            return
        count = count_of(params, where)
        key = (model.lower(), top, bottom, self.key_params(params, where, COUNTS))
        group = self.mim.setdefault(key, {"name": name, "nodes": nodes, "model": model,
                                          "params": params, "count": 0})
        group["count"] += count

    def add_cap(self, tokens, where):
        if len(tokens) != 4:
            raise MergeError(f"{where}: a C element has 2 nodes and a value")
        self.read["c"] += 1
        name, a, b, value = tokens
        if a.lower() == b.lower():
            self.dropped += 1
            return
        key = frozenset((a.lower(), b.lower()))
        group = self.caps.setdefault(key, {"name": name, "nodes": (a, b), "value": 0.0})
        group["value"] += number(value, where)

    def lines(self):
        out = [self.line]
        for group in self.mos.values():
            d, g, s, b = group["nodes"]
            ld, ls = d.lower(), s.lower()
            n = group["count"]
            # pair of one net: both sides share its total
            sides = 2 if ld == ls else 1
            params = [f"{k}={v}" for k, v in group["params"].items() if k not in AREAS + COUNTS]
            params += [f"ad={fmt(group['area'][ld] / n / sides)}", f"pd={fmt(group['perim'][ld] / n / sides)}",
                       f"as={fmt(group['area'][ls] / n / sides)}", f"ps={fmt(group['perim'][ls] / n / sides)}",
                       f"mult={n}", f"m={n}"]
            out.append(" ".join([group["name"], d, g, s, b, group["model"]] + params))
        for group in self.mim.values():
            n = group["count"]
            params = [f"{k}={v}" for k, v in group["params"].items() if k not in COUNTS]
            params += [f"mf={n}", f"mult={n}", f"m={n}"]
            out.append(" ".join([group["name"], *group["nodes"], group["model"]] + params))
        for group in self.caps.values():
            out.append(" ".join([group["name"], *group["nodes"], fmt(group["value"])]))
        out.append(".ends " + self.line.split()[1])
        return out


def merge(path):
    subckts, current = [], None
    for line_number, text in logical_lines(path):
        where = f"{path}:{line_number}"
        if not text or text.startswith("*"):
            continue
        tokens = text.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if current is not None or len(tokens) < 3:
                raise MergeError(f"{where}: garbled or nested .subckt")
            current = Subckt(text)
        elif word == ".ends":
            if current is None:
                raise MergeError(f"{where}: .ends outside a .subckt")
            subckts.append(current)
            current = None
        elif current is None:
            raise MergeError(f"{where}: line outside a .subckt: {text!r}")
        elif word.startswith("x"):
            current.add_device(tokens, where)
        elif word.startswith("c"):
            current.add_cap(tokens, where)
        else:
            raise MergeError(f"{where}: unparsed line: {text!r}")
    if current is not None:
        raise MergeError(f"{path}: .subckt with no .ends")
    if not subckts:
        raise MergeError(f"{path}: no .subckt")
    return subckts


def main(argv):
    if len(argv) != 3:
        print("usage: merge_extraction.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        subckts = merge(source)
    except MergeError as err:
        print(f"merge_extraction: {err}", file=sys.stderr)
        return 1
    lines = [f"* written by scripts/merge_extraction.py from {source}: parallel MOS fingers and MIM units "
             "merged, parallel C summed, shorted dummies dropped"]
    for subckt in subckts:
        lines += subckt.lines()
        print(f"{subckt.line.split()[1]}: {subckt.read['mos']} MOS to {len(subckt.mos)}, "
              f"{subckt.read['mim']} MIM to {len(subckt.mim)}, {subckt.read['c']} C to {len(subckt.caps)}, "
              f"{subckt.dropped} shorted dropped")
    temporary = target + ".tmp"
    with open(temporary, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(temporary, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
