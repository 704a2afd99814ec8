#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

# The controller's tracking thresholds (goovan_ctrl TRACK_LOW and TRACK_HIGH).
TRACK_LOW, TRACK_HIGH = 16, 112
CODE_MAX = 127
BANDS = 16


def read_sweep(path):
    """Frequency in Hz of every band at codes 0 and CODE_MAX from a ring bench's ring_points.txt."""
    freq = {}
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split()[:5] != ["tag", "band", "code", "dv_v", "f_ghz"]:
        raise ValueError(f"{path}: not a ring points table")
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0] != "sweep":
            continue
        key = (int(fields[1]), int(fields[2]))
        if key in freq:
            raise ValueError(f"{path}: band {key[0]} code {key[1]} twice")
        freq[key] = float(fields[4]) * 1e9
    wanted = {(band, code) for band in range(BANDS) for code in (0, CODE_MAX)}
    if set(freq) != wanted:
        raise ValueError(f"{path}: {len(freq)} of {len(wanted)} sweep points")
    return freq


def code_at(freq, band, f):
    """Code of band at frequency f, on the straight line between its codes 0 and CODE_MAX."""
    low, high = freq[band, 0], freq[band, CODE_MAX]
    if high <= low:
        raise ValueError(f"band {band} falls with the DAC code")
    return (f - low) / (high - low) * CODE_MAX


def hop_steps(freq):
    """Codes a hop must take off (up) or add (down) to keep the frequency, at the tracking
    threshold where the controller hops: up from band b at TRACK_HIGH, down at TRACK_LOW."""
    up, down = {}, {}
    for band in range(BANDS):
        low, high = freq[band, 0], freq[band, CODE_MAX]
        if band < BANDS - 1:
            f = low + (high - low) * TRACK_HIGH / CODE_MAX
            up[band] = TRACK_HIGH - code_at(freq, band + 1, f)
        if band > 0:
            f = low + (high - low) * TRACK_LOW / CODE_MAX
            down[band] = code_at(freq, band - 1, f) - TRACK_LOW
    return up, down


def tables(sweeps):
    """HOP_UP and HOP_DN reset values over every sweep: the largest up step rounded up plus
    one code and the smallest down step rounded down less one, so that a hop lands the ring
    slow of the target in every case."""
    if not sweeps:
        raise ValueError("no sweep to read")
    steps = [hop_steps(freq) for freq in sweeps]
    up = {band: math.ceil(max(s[0][band] for s in steps)) + 1 for band in range(BANDS - 1)}
    down = {band: math.floor(min(s[1][band] for s in steps)) - 1 for band in range(1, BANDS)}
    for name, table in (("up", up), ("down", down)):
        bad = [band for band, value in table.items() if not 0 < value <= CODE_MAX]
        if bad:
            raise ValueError(f"hop {name} out of range at band {bad[0]}: {table[bad[0]]}")
    return up, down


def verilog(name, table):
    cases = [f"{band}: return 7'd{value};" for band, value in sorted(table.items())]
    rows = ["      " + "  ".join(cases[index:index + 4]) for index in range(0, len(cases), 4)]
    return "\n".join([f"  function automatic logic [6:0] {name}(input int index);", "    case (index)",
                      *rows, "      default: return 7'd0;", "    endcase", "  endfunction"])


def main():
    parser = argparse.ArgumentParser(description="hop table reset values from ring bench sweeps")
    parser.add_argument("folders", nargs="+", help="ring bench run folders holding ring_points.txt")
    args = parser.parse_args()
    sweeps = [read_sweep(Path(folder) / "ring_points.txt") for folder in args.folders]
    up, down = tables(sweeps)
    print(verilog("hop_up_reset", up))
    print()
    print(verilog("hop_dn_reset", down))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"hop_tables: {error}", file=sys.stderr)
        sys.exit(1)
