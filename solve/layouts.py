"""Equal copies of a layout in the solution format: mirrored left to right, or with its halves
exchanged about the middle rail."""

import re

SITE = 460
FIRST_CONTACT = 260
CONTACT_TO_GATE = 215
LEVELS = 14

NAME = re.compile(r"^(pl|fl|pd|sl|sr|jn|ct|sg|nw|p0|p1|mc|ap)_(\d+(?:_\d+)*)$")


def columns_for(sites):
    return max((sites * SITE - 2 * FIRST_CONTACT) // (2 * CONTACT_TO_GATE), 0)


def _rename(values, rename):
    out = {"W": values["W"]}
    for name, value in values.items():
        if name == "W" or value is not True:
            continue
        match = NAME.match(name)
        if not match:
            continue
        kind, numbers = match.group(1), [int(n) for n in match.group(2).split("_")]
        renamed = rename(kind, numbers)
        if renamed is not None:
            out[renamed] = True
    return out


def mirrored(values, devices):
    """The layout mirrored left to right: columns, slots, lines and platform tracks run the other
    way, every device is flipped and a pad moved left moves right."""
    sites = int(values["W"])
    columns = columns_for(sites)
    lines = 2 * columns + 1

    def rename(kind, n):
        if kind == "pl":
            return f"pl_{n[0]}_{n[1]}_{columns - 1 - n[2]}"
        if kind == "pd":
            return f"pd_{n[0]}_{columns - 1 - n[1]}"
        if kind in ("sl", "sr"):
            return f"{'sr' if kind == 'sl' else 'sl'}_{n[0]}_{columns - 1 - n[1]}"
        if kind == "jn":
            return f"jn_{columns - 1 - n[0]}"
        if kind in ("ct", "sg", "nw"):
            return f"{kind}_{n[0]}_{columns - n[1]}"
        if kind in ("p0", "p1"):
            return f"{kind}_{lines - 1 - n[0]}_{n[1]}_{n[2]}"
        if kind == "mc":
            return f"mc_{lines - 1 - n[0]}_{n[1]}_{n[2]}"
        if kind == "ap":
            return f"ap_{n[0]}_{sites - 1 - n[1]}_{n[2]}"
        return None

    out = _rename(values, rename)
    for device in range(devices):
        if values.get(f"fl_{device}") is not True:
            out[f"fl_{device}"] = True
    return out


def exchanged(values):
    """The layout with its halves exchanged about the middle rail: bands 0 and 3 and bands 1
    and 2 trade places, as do the halves, and level l becomes level 13 - l."""
    band = {0: 3, 1: 2, 2: 1, 3: 0}

    def rename(kind, n):
        if kind == "pl":
            return f"pl_{n[0]}_{band[n[1]]}_{n[2]}"
        if kind == "fl":
            return f"fl_{n[0]}"
        if kind in ("pd", "sl", "sr"):
            return f"{kind}_{1 - n[0]}_{n[1]}"
        if kind == "jn":
            return f"jn_{n[0]}"
        if kind in ("ct", "sg", "nw"):
            return f"{kind}_{band[n[0]]}_{n[1]}"
        if kind in ("p0", "p1", "mc"):
            return f"{kind}_{n[0]}_{LEVELS - 1 - n[1]}_{n[2]}"
        if kind == "ap":
            return f"ap_{n[0]}_{n[1]}_{LEVELS - 1 - n[2]}"
        return None

    return _rename(values, rename)
