#!/usr/bin/env python3
"""Merge an extracted cell's parallel fingers and series resistor bars, and drop its tiniest capacitors."""
import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALES = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")

# Coupling capacitors under 0.1 fF are about 45% of the drawn bank's
# capacitors and 1.3% of its capacitance, and cost simulation time alone.
SMALLEST_CAPACITOR = 1e-16


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[kmunpf])?", text.lower())
    if not match:
        raise ValueError(f"merge_fingers: cannot read the number {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SCALES.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge(text):
    """Return the merged netlist and the counts of fingers before and after."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("merge_fingers: the extraction holds no subcircuit")
    merged, order, kept, fingers = {}, [], [], 0
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and TRANSISTOR.match(words[5]):
            fingers += 1
            drain, gate, source, body, model = words[1:6]
            values = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                if not value:
                    raise ValueError(f"merge_fingers: cannot read {word!r} in {words[0]}")
                values[key.lower()] = number(value)
            if "l" not in values or "w" not in values:
                raise ValueError(f"merge_fingers: {words[0]} has no w or l")

            # join fingers whose terminals agree, either way round
            ends = tuple(sorted((drain, source)))
            key = (model, gate, body, *ends, round(values["l"], 6))
            if key not in merged:
                merged[key] = {"name": words[0], "nets": (drain, gate, source, body), "model": model,
                               "l": values["l"], "nf": 0, **{name: 0.0 for name in SUMMED}}
                order.append(key)
                kept.append(key)
            device = merged[key]

            # take a turned finger's drain junction as the kept device's source
            if drain != device["nets"][0]:
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            device["nf"] += int(values.get("nf", 1))
            for name in SUMMED:
                device[name] += values.get(name, 0.0)
        else:
            kept.append(line)

    # write each merged device where its first finger stood
    out = []
    for item in kept:
        if isinstance(item, tuple):
            device = merged[item]
            sizes = " ".join(f"{name}={device[name]:.6g}" for name in ("ad", "pd", "as", "ps"))
            out.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {sizes} "
                       f"w={device['w']:.6g} l={device['l']:.6g} nf={device['nf']}")
        else:
            out.append(item)
    return "\n".join(out) + "\n", fingers, len(order)


def join_bars(text):
    """Join resistor bars in series whose middle node touches nothing but capacitors."""
    lines = text.splitlines()
    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
    joined = 0
    while True:
        # count every device terminal on each net
        bars, others = {}, {}
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) > 4 and words[0].upper().startswith("X") and RESISTOR.match(words[4]):
                for end in (1, 2):
                    bars.setdefault(words[end], []).append((index, end))
                others.setdefault(words[3], []).append(index)
            elif words and words[0].upper().startswith("X"):
                for net in words[1:]:
                    if "=" in net:
                        break
                    others.setdefault(net, []).append(index)

        # take the first middle node of two bars of one kind
        middle = None
        for net, ends in bars.items():
            if net in ports or net in others or len(ends) != 2 or ends[0][0] == ends[1][0]:
                continue
            first, second = (lines[index].split() for index, _ in ends)
            if first[3:5] == second[3:5]:
                middle = net, ends
                break
        if middle is None:
            return "\n".join(lines) + "\n", joined

        # keep the first bar, reaching to the second bar's far end
        net, ((first_index, first_end), (second_index, second_end)) = middle
        first, second = lines[first_index].split(), lines[second_index].split()
        far = second[3 - second_end]
        lengths = []
        for words in (first, second):
            values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            if "l" not in values:
                raise ValueError(f"merge_fingers: resistor {words[0]} has no l")
            lengths.append(number(values["l"]))
        first[first_end] = far
        first = [word for word in first if not word.lower().startswith("l=")] + [f"l={sum(lengths):.6g}"]
        lines[first_index] = " ".join(first)
        lines[second_index] = ""

        # hang the middle node's capacitors on the far end
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0][0] in "Cc":
                lines[index] = " ".join(far if word == net else word for word in words[:3]) + \
                    ("" if len(words) < 4 else " " + " ".join(words[3:]))
        lines = [line for line in lines if line != ""]
        joined += 1


def drop_small(text, smallest=SMALLEST_CAPACITOR):
    """Drop capacitors under SMALLEST; return the text and the share of capacitance kept."""
    kept_lines, total, kept = [], 0.0, 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            value = number(words[3])
            total += value
            if value < smallest or words[1] == words[2]:
                continue
            kept += value
        kept_lines.append(line)
    return "\n".join(kept_lines) + "\n", (kept / total if total else 1.0)


def rewire(text, moves, resistors, note):
    """Move device terminals onto new nodes and join those nodes with resistors.

    Each move is (net, model part, other net or None, node): the terminals on
    net of every device whose model holds the part, and whose terminals hold
    the other net when one is given, go to node. Each resistor is (name, first
    node, second node, ohms). The note's lines go under the title as comments.
    """
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends:
        raise ValueError("merge_fingers: the netlist has no .ends to add wiring before")
    existing = {word for line in lines for word in line.split()[1:]}

    # move each selected terminal onto its node
    for net, part, other, node in moves:
        if node in existing:
            raise ValueError(f"merge_fingers: the node {node} is already in the netlist")
        moved = 0
        for index, line in enumerate(lines):
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            terminals = [word for word in words[1:] if "=" not in word]
            model = terminals.pop()
            if part not in model or net not in terminals or (other is not None and other not in terminals):
                continue
            lines[index] = " ".join([words[0]] + [node if word == net else word for word in terminals]
                                    + [model] + [word for word in words[1:] if "=" in word])
            moved += 1
        if moved == 0:
            raise ValueError(f"merge_fingers: no {part} device on {net} to move to {node}")

    # add the resistors and the note
    added = []
    for name, first, second, ohms in resistors:
        if not (isinstance(ohms, (int, float)) and 0 < ohms < 1e3):
            raise ValueError(f"merge_fingers: {name} has an unusable resistance {ohms!r}")
        added.append(f"R{name} {first} {second} {ohms:.6g}")
    lines[ends[-1]:ends[-1]] = added
    lines[1:1] = [f"* {line}" for line in note]
    return "\n".join(lines) + "\n", len(added)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's netlist of the cell")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--wiring", help="wiring resistance to add, as layout.wiring writes it (JSON)")
    args = parser.parse_args()
    source = pathlib.Path(args.extracted)
    if not source.exists():
        raise SystemExit(f"merge_fingers: {source} does not exist; run signoff extract first")
    try:
        text, fingers, devices = merge(source.read_text())
        text, joined = join_bars(text)
        text, share = drop_small(text)
        added = 0
        if args.wiring:
            wiring = json.loads(pathlib.Path(args.wiring).read_text())
            text, added = rewire(text, wiring["moves"], wiring["resistors"], wiring["note"])
    except (ValueError, KeyError, OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"merge_fingers: {error}")
    if devices == 0:
        raise SystemExit(f"merge_fingers: {source} holds no transistor")
    target = pathlib.Path(args.merged)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} transistors, {joined} resistor bars "
          f"joined, {share * 100:.1f}% of the capacitance kept, {added} wiring resistors added, wrote {target}",
          file=sys.stderr)


if __name__ == "__main__":
    main()
