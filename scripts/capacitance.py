# ==============================================================================
# capacitance.py          Net-pair capacitance of an extracted subcircuit
# ==============================================================================
"""Reads the wire capacitors of one subcircuit in an extracted SPICE netlist
and sums them for every pair of nets."""

import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f|farad)?", re.I)


class NetlistError(ValueError):
    """The netlist can't give the capacitance asked for."""


def value(word):
    """A SPICE number in farads, such as 1.5e-16, 0.15f or 150a."""
    match = NUMBER.fullmatch(word)
    if not match:
        raise NetlistError(f"'{word}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def statements(text):
    """Lines with continuations joined and comments taken out."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: '{line}'")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """(ports, body) of the first .subckt NAME, as ngspice would keep it."""
    body, ports, depth = None, None, 0
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports, body = [word for word in words[2:] if "=" not in word], []
            continue
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                return ports, body
            depth -= 1
        body.append(line)
    if body is None:
        raise NetlistError(f"no .subckt {name}")
    raise NetlistError(f".subckt {name} has no .ends")


def pair_capacitance(text, name):
    """{(net, net): farads} over every capacitor of the subcircuit, each pair in sorted order."""
    _, body = subcircuit(text, name)
    pairs = {}
    for line in body:
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"{name}: capacitor line '{line}' is not NAME NET NET VALUE")
        farads = value(words[3])
        if farads < 0:
            raise NetlistError(f"{name}: capacitor line '{line}' is negative")
        if words[1] != words[2]:
            key = tuple(sorted(words[1:3]))
            pairs[key] = pairs.get(key, 0.0) + farads
    if not pairs:
        raise NetlistError(f"{name} holds no capacitor between two nets, so it is not an extracted netlist")
    return pairs


def between(pairs, net, others):
    """Farads from net to every net in others."""
    return sum(farads for (a, b), farads in pairs.items()
               if (a == net and b in others) or (b == net and a in others))


def total(pairs, net):
    """Farads from net to every other net."""
    return sum(farads for (a, b), farads in pairs.items() if net in (a, b))


# ------------------------------------------------------------------------------
# Loads of a read column slice, from an extracted tile of bitcell10t
# ------------------------------------------------------------------------------
def tile_size(text, name="bitcell_tile"):
    """(columns, rows) of a tile whose ports are RBL0.. and RWL0.."""
    ports, _ = subcircuit(text, name)
    columns = sum(1 for port in ports if re.fullmatch(r"RBL\d+", port))
    rows = sum(1 for port in ports if re.fullmatch(r"RWL\d+", port))
    if columns < 5 or rows < 1:
        raise NetlistError(f"{name} has {columns} RBL and {rows} RWL ports; the slice needs 5 columns and 1 row")
    return columns, rows


def column_slice(pairs, columns, rows):
    """Farads a cell for the victim column v of the tile's middle, its aggressors l and r, and
    the middle row. Each RBL keeps its write bitlines and the RBLs of the slice apart; every other
    net is taken as ground, since the read sees it static."""
    victim, row = columns // 2, rows // 2
    roles = {"l": victim - 1, "v": victim, "r": victim + 1}
    rbl = {role: f"RBL{column}" for role, column in roles.items()}
    nets = [*rbl.values(), *(f"{kind}{column}" for column in roles.values() for kind in ("WBL", "WBLB")),
            f"RWL{row}", f"RWLB{row}", f"WWL{row}"]
    if bare := [net for net in nets if total(pairs, net) == 0]:
        raise NetlistError(f"no capacitance on {', '.join(bare)}")

    loads = {"rbl_lv": between(pairs, rbl["l"], {rbl["v"]}) / rows,
             "rbl_vr": between(pairs, rbl["v"], {rbl["r"]}) / rows}
    for role, column in roles.items():
        wbl, wblb = f"WBL{column}", f"WBLB{column}"
        kept = {wbl, wblb} | ({rbl["v"]} if role != "v" else {rbl["l"], rbl["r"]})
        loads[f"rbl_{role}_wbl"] = between(pairs, rbl[role], {wbl}) / rows
        loads[f"rbl_{role}_wblb"] = between(pairs, rbl[role], {wblb}) / rows
        loads[f"rbl_{role}_gnd"] = (total(pairs, rbl[role]) - between(pairs, rbl[role], kept)) / rows
        loads[f"wbl_{role}_gnd"] = (total(pairs, wbl) - between(pairs, wbl, {rbl[role]})) / rows
        loads[f"wblb_{role}_gnd"] = (total(pairs, wblb) - between(pairs, wblb, {rbl[role]})) / rows
    for kind in ("RWL", "RWLB", "WWL"):
        loads[kind.lower()] = total(pairs, f"{kind}{row}") / columns
    return loads


def scaled(loads, column_cells=127, row_cells=16):
    """Farads of the bench's wire loads: bitline loads for the unselected cells of a column,
    wordline loads for a whole row."""
    return {f"c_{name}": farads * (row_cells if name in ("rwl", "rwlb", "wwl") else column_cells)
            for name, farads in loads.items()}
