import math
import re

import numpy as np


def _join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _split(lines):
    """Top-level lines and subcircuit bodies, keyed by lower-case name."""
    top, subckts, order = [], {}, []
    current = None
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            name = line.split()[1].lower()
            current = (name, line, [])
        elif word == ".ends" and current is not None:
            subckts[current[0]] = (current[1], current[2])
            order.append(current[0])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return top, subckts, order


def _instance_target(tokens, subckts):
    for index in range(len(tokens) - 1, 0, -1):
        if "=" not in tokens[index]:
            name = tokens[index].lower()
            return index, name if name in subckts else None
    return None, None


def _device_fins(tokens):
    params = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
    fins = float(params.get("nfin", "1")) * float(params.get("m", "1"))
    if fins <= 0:
        raise ValueError(f"device {tokens[0]} has no fins")
    return fins


def apply(text, sigma_v, seed):
    """Give every transistor inside a subcircuit its own threshold offset.

    Each subcircuit instance gets a private copy, so repeated blocks draw
    independent offsets. Devices at the top level are bench fixtures and
    keep their nominal threshold.
    """
    if sigma_v < 0:
        raise ValueError("mismatch sigma must not be negative")
    lines = _join_continuations(text)
    top, subckts, _ = _split(lines)
    rng = np.random.default_rng(seed)
    clones = []
    counter = [0]

    def expand(name):
        header, body = subckts[name]
        counter[0] += 1
        clone = f"{name}__mm{counter[0]}"
        head = header.split()
        out = [" ".join([head[0], clone] + head[2:])]
        for line in body:
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                out.append(line)
                continue
            kind = tokens[0][0].lower()
            if kind == "n" and not any(t.lower().startswith("delvtrand=") for t in tokens):
                stripped = re.split(r"\s[$;]", line)[0].rstrip()
                offset = rng.normal(0.0, sigma_v / math.sqrt(_device_fins(tokens)))
                out.append(f"{stripped} delvtrand={offset:.6e}")
            elif kind == "x":
                index, target = _instance_target(tokens, subckts)
                if target is not None:
                    tokens[index] = expand(target)
                out.append(" ".join(tokens))
            else:
                out.append(line)
        out.append(f".ends {clone}")
        clones.append("\n".join(out))
        return clone

    new_top = []
    for line in top:
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x":
            index, target = _instance_target(tokens, subckts)
            if target is not None:
                tokens[index] = expand(target)
                line = " ".join(tokens)
        new_top.append(line)
    title, rest = new_top[:1], new_top[1:]
    return "\n".join(title + clones + rest) + "\n"
