import re
from pathlib import Path

# Per fin of an unshared diffusion, from the kit's fin pitch (27 nm) and gate pitch (54 nm).
AREA_PER_FIN = 27e-9 * 54e-9
PERIMETER_PER_FIN = 2 * 27e-9

DEVICE = re.compile(r"^\s*(N\S+)\s.*?\b[np]mos_lvt\b(.*)$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def faults(text):
    """Device lines of a netlist whose junction areas and perimeters break the per-fin rule."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = DEVICE.match(line)
        if match is None:
            continue
        params = dict(token.lower().split("=", 1) for token in re.split(r"\s[$;]", match.group(2))[0].split()
                      if "=" in token)
        if "nfin" not in params:
            found.append(f"line {number}: {match.group(1)} has no fin count")
            continue
        fins = value(params["nfin"])
        for key, per_fin in (("asej", AREA_PER_FIN), ("adej", AREA_PER_FIN),
                             ("psej", PERIMETER_PER_FIN), ("pdej", PERIMETER_PER_FIN)):
            if key not in params:
                found.append(f"line {number}: {match.group(1)} has no {key}")
            elif abs(value(params[key]) - fins * per_fin) > 1e-3 * fins * per_fin:
                found.append(f"line {number}: {match.group(1)} {key}={params[key]} for {fins:g} fins")
    return found


def tree_faults(root):
    """Rule breaks in every netlist, deck and deck-writing script of the IP and its benches."""
    root = Path(root)
    found = []
    for folder, pattern in (("ip", "*.sp"), ("bench", "*.sp"), ("bench", "*.py")):
        for path in sorted((root / folder).rglob(pattern)):
            found += [f"{path.relative_to(root)} {fault}" for fault in faults(path.read_text())]
    return found
