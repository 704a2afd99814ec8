import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wscale: float
    sigma: float
    samples: int
    header: Path
    netlist: Path
    workdir: Path


def _env(key):
    value = os.environ.get("SIGNOFF_" + key)
    if value is None or value == "":
        raise SimError(f"SIGNOFF_{key} is not set: run this bench through signoff")
    return value


def corner():
    return Corner(
        name=_env("CORNER"),
        process=_env("PROCESS"),
        vdd=float(_env("VDD")),
        temp=float(_env("TEMP")),
        rscale=float(_env("RSCALE")),
        cscale=float(_env("CSCALE")),
        wscale=float(_env("WSCALE")),
        sigma=float(_env("MISMATCH_SIGMA_V")),
        samples=int(float(_env("MISMATCH_SAMPLES"))),
        header=Path(_env("HEADER")),
        netlist=Path(_env("NETLIST")),
        workdir=Path(_env("DIR")),
    )


LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "goovan.limits.toml"


def corner_header(name, limits=LIMITS, **overrides):
    """Header text and parameters of a corner of the locked limits, for decks run
    outside signoff; overrides replace temp or a parameter."""
    limits = Path(limits)
    if not limits.exists():
        raise SimError(f"{limits} is missing")
    with limits.open("rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise SimError(f"no corner {name} in {limits.name}: {', '.join(sorted(corners))}")
    entry = corners[name]
    params = {"vdd": entry["vdd"], **entry.get("params", {})}
    temp = overrides.pop("temp", entry["temp"])
    unknown = set(overrides) - set(params)
    if unknown:
        raise SimError(f"corner {name} has no parameter {', '.join(sorted(unknown))}")
    params.update(overrides)
    models = Path(pdk_root()) / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    if not models.exists():
        raise SimError(f"{models} is missing")
    lines = [f"* {name}", f".include {models}", f".temp {temp}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n", params


ERROR_PATTERNS = [
    re.compile(r"^[ \t]*Error", re.I | re.M),
    re.compile(r"doAnalyses: ", re.M),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"Cannot open shared library|d_cosim failed to load", re.I),
]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set: the ASAP7 kit is taken from $PDK_ROOT/asap7")
    return root


def _spiceinit_dir(workdir):
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and (Path(folder) / ".spiceinit").exists():
        return folder
    path = Path(workdir) / ".spiceinit"
    path.write_text(SPICEINIT.format(pdk=pdk_root()))
    return str(workdir)


def error_line(log, ignore=None):
    """First error line of a log, or None; lines matching ignore are passed over."""
    checked = ignore.sub("", log) if ignore is not None else log
    for pattern in ERROR_PATTERNS:
        hit = pattern.search(checked)
        if hit:
            return checked[hit.start():checked.find("\n", hit.start())].strip()
    return None


def run(deck, workdir, name, tstop=None, wrdata=None, timeout_s=3600, ignore=None):
    """Run one deck in batch mode and return its log.

    A transient that stops short of tstop raises, because ngspice can abort
    on these models and still exit 0. ignore is a pattern of log lines that
    the deck's own control section causes, such as its pauses.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = _spiceinit_dir(workdir)
    try:
        proc = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=workdir, env=env, capture_output=True, text=True, timeout=timeout_s,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: ngspice did not finish in {timeout_s} s") from exc
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exit {proc.returncode}, see {name}.log")
    line = error_line(log, ignore)
    if line:
        raise SimError(f"{name}: {line}")
    if tstop is not None:
        if wrdata is None:
            raise SimError(f"{name}: an end-time check needs the wrdata file")
        data = read_wrdata(workdir / wrdata)
        if data["time"][-1] < tstop * (1 - 1e-6):
            raise SimError(f"{name}: transient stopped at {data['time'][-1]:.4g} s of {tstop:.4g} s")
    return log


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed in lower case."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path.name} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not names or rows.size == 0:
        raise SimError(f"{path.name} is empty")
    if rows.shape[1] != len(names):
        raise SimError(f"{path.name}: {len(names)} names for {rows.shape[1]} columns")
    return {key.lower(): rows[:, index] for index, key in enumerate(names)}


MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def measures(log, names):
    """Values of the named .meas or print results; a missing or failed one raises."""
    found = {}
    for key, value in MEAS.findall(log):
        found[key.lower()] = float(value)
    out = {}
    for key in names:
        if key.lower() not in found:
            raise SimError(f"measure {key} failed or was not printed")
        out[key] = found[key.lower()]
    # A .meas that fails prints "meas tran NAME ... failed!" and, when it ran
    # before in the same session, keeps its old value for a later print.
    failed = re.findall(r"^\s*(\w+)\s*=\s*failed", log, re.M | re.I)
    failed += re.findall(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!", log, re.M | re.I)
    bad = [key for key in names if key.lower() in (f.lower() for f in failed)]
    if bad:
        raise SimError(f"measure failed: {', '.join(bad)}")
    return out


def figure(name, value, fmt="{:.4g}"):
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} has no value")
    print(f"{name} = {fmt.format(value)}", flush=True)


def bench_main(main, label):
    """Run a bench's main and turn a failed simulation or input into exit 1.

    The bench's CPU seconds, its own and those of every ngspice and Verilator
    run it started, are printed at its end, ahead of the error that stopped it.
    """
    try:
        code = main()
    except (SimError, ValueError, OSError) as error:
        print_cpu(label, sys.stderr)
        print(f"{label}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    print_cpu(label, sys.stdout)
    sys.exit(code)


def print_cpu(label, stream):
    used = os.times()
    print(f"# {label}: {used.user + used.system + used.children_user + used.children_system:.0f} s CPU",
          file=stream, flush=True)
