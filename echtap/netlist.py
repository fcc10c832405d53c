"""Flat lists of devices from SPICE netlists, for figures taken over every device of a kind."""

import re
import sys
from pathlib import Path

import numpy as np


class NetlistError(ValueError):
    pass


def cards(text):
    """Element and dot cards with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing to continue")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def _included(card, base):
    """The file an .include card names, looked up beside the including file and then from here."""
    name = card.split(None, 1)[1].strip().strip("'\"")
    for candidate in (base / name, Path(name)):
        if candidate.is_file():
            return candidate
    raise NetlistError(f"{base}: included file {name} not found")


def read(paths):
    """(subcircuits, top-level cards). A subcircuit is (ports, cards).

    .include cards are followed, so the netlist of a run folder's deck is read whole. Control
    blocks are passed over, and model libraries too (.lib cards and included .lib files), because
    the kit's models hold no instance of ours.
    """
    subcircuits, top, current = {}, [], None
    pending, seen = [Path(path) for path in paths], set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        control, included = False, []
        for card in cards(path.read_text()):
            words = card.split()
            keyword = words[0].lower()
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control:
                continue
            elif keyword == ".include" and not card.rstrip("'\" ").lower().endswith(".lib"):
                included.append(_included(card, path.parent))
            elif keyword == ".subckt":
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(card)
            else:
                top.append(card)
        pending[:0] = included
    return subcircuits, top


def _instance(card):
    """(name, nets, subcircuit) of an X card, whose parameters all have an equals sign."""
    words = [word for word in card.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"X card with no nets: {card}")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def devices(paths, model, stop=()):
    """Every instance of the subcircuit `model`, as (path, [nets]) with nets named as ngspice names them."""
    subcircuits, top = read(paths)
    model = model.lower()
    found = []

    def walk(cards_, prefix, mapping):
        for card in cards_:
            if card[0] not in "xX":
                continue
            name, nets, sub = _instance(card)
            outer = [mapping.get(net, prefix + net) for net in nets]
            if sub == model:
                found.append((prefix + name, outer))
                continue
            if sub not in subcircuits:
                continue
            ports, inner = subcircuits[sub]
            if len(ports) != len(nets):
                raise NetlistError(f"{prefix + name} gives {len(nets)} nets to {sub}, which has {len(ports)} ports")
            walk(inner, prefix + name + ".", dict(zip(ports, outer)))

    walk(top, "", {"0": "0", "gnd": "0"})
    return found


def collector_emitter_nets(found):
    """Collector and emitter nets of (name, [collector, base, emitter, ...]) devices, ground left out, sorted."""
    return sorted({nets[index] for _, nets in found for index in (0, 2)} - {"0"})


def write_record(folder, paths, model="npn13g2"):
    """Include files that save the collector and emitter nets of every `model` device in paths.

    nets.inc holds the .save cards alone, for a deck that writes its own raw files. record.inc
    adds a control block that writes those nets to npn.raw, and goes after the deck's .endc, since
    ngspice runs control blocks in order.
    """
    found = devices(paths, model)
    if not found:
        raise NetlistError(f"no {model} in {', '.join(map(str, paths))}")
    nets = [f"v({net})" for net in collector_emitter_nets(found)]
    made = f"* Made by python3 -m echtap.netlist from {' '.join(map(str, paths))}; never edited by hand\n"
    saves = "".join(f".save {' '.join(nets[i:i + 8])}\n" for i in range(0, len(nets), 8))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {"npn_nets.inc": made + saves,
             "npn_record.inc": made + "* Goes after the deck's .endc, and writes these nets of its last analysis to npn.raw\n"
             + saves + f".control\nset filetype=binary\nwrite npn.raw {' '.join(nets)}\n.endc\n"}
    # each file is renamed into place, so a bench starting meanwhile never reads half of one
    for name, text in texts.items():
        partial = folder / f".{name}.partial"
        partial.write_text(text)
        partial.replace(folder / name)
    return len(found), len(nets)


def _header(text, path):
    counts = re.search(r"No\. Variables:\s*(\d+)", text), re.search(r"No\. Points:\s*(\d+)", text)
    if not all(counts) or "Variables:" not in text or not re.search(r"Flags:\s*real", text):
        raise NetlistError(f"{path}: not a raw file of real data")
    count, points = (int(match[1]) for match in counts)
    listing = [line.split() for line in text.split("Variables:")[-1].strip().splitlines()]
    if len(listing) < count or any(len(words) < 3 for words in listing[:count]):
        raise NetlistError(f"{path}: the variables listed are not the {count} declared")
    names = [re.sub(r"^v\((.*)\)$", r"\1", words[1].lower()) for words in listing[:count]]
    if len(set(names)) != count:
        raise NetlistError(f"{path}: a variable is listed twice")
    return names, points


def read_raw(path):
    """Vectors of an ngspice raw file of real data, ASCII or binary, by lower-case node name without v()."""
    blob = Path(path).read_bytes()
    if b"Binary:\n" in blob:
        head, _, values = blob.partition(b"Binary:\n")
        names, points = _header(head.decode("ascii", "replace"), path)
        if len(values) != 8 * points * len(names):
            raise NetlistError(f"{path}: {len(values)} bytes of values where {8 * points * len(names)} were expected")
        table = np.frombuffer(values, dtype="<f8").reshape(points, len(names))
        data = {name: table[:, index].copy() for index, name in enumerate(names)}
    else:
        head, _, values = blob.decode("ascii", "replace").partition("Values:")
        if not values:
            raise NetlistError(f"{path}: not a raw file")
        names, points = _header(head, path)
        tokens = values.split()
        if len(tokens) != points * (len(names) + 1):
            raise NetlistError(f"{path}: {len(tokens)} values where {points * (len(names) + 1)} were expected")
        rows = np.array([word.split(",")[0] for word in tokens], dtype=object).reshape(points, len(names) + 1)
        try:
            table = rows[:, 1:].astype(float)
        except ValueError as error:
            raise NetlistError(f"{path}: {error}") from None
        data = {name: table[:, index] for index, name in enumerate(names)}
    if points < 1 or not all(np.all(np.isfinite(vector)) for vector in data.values()):
        raise NetlistError(f"{path}: no points, or non-finite values")
    return data


def main(argv):
    if len(argv) < 3 or argv[0] != "record":
        print("usage: python3 -m echtap.netlist record FOLDER NETLIST...", file=sys.stderr)
        return 2
    try:
        devices_, nets = write_record(argv[1], argv[2:])
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(f"{argv[1]}: {nets} nets of {devices_} npn13G2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
