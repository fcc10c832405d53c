"""Flat lists of devices from SPICE netlists, for figures taken over every device of a kind."""

import re
from pathlib import Path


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


def read(paths):
    """(subcircuits, top-level cards). A subcircuit is (ports, cards)."""
    subcircuits, top, current = {}, [], None
    for path in paths:
        for card in cards(Path(path).read_text()):
            words = card.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(card)
            else:
                top.append(card)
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


def read_raw(path):
    """Vectors of an ngspice ASCII raw file (real data), by lower-case node name without v()."""
    text = Path(path).read_text()
    header, _, values = text.partition("Values:")
    counts = re.search(r"No\. Variables:\s*(\d+)", header), re.search(r"No\. Points:\s*(\d+)", header)
    if not values or not all(counts):
        raise NetlistError(f"{path}: not an ASCII raw file")
    count, points = (int(match[1]) for match in counts)
    listing = header.split("Variables:")[-1].strip().splitlines()
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1].lower()) for line in listing[:count]]
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise NetlistError(f"{path}: {len(tokens)} values where {points * (count + 1)} were expected")
    data = {name: [] for name in names}
    for point in range(points):
        row = tokens[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, word in zip(names, row):
            data[name].append(float(word.split(",")[0]))
    return data
