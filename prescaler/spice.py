# ----------------------------------------------------------------------
# spice.py  ngspice runs and waveform files of the benches
# ----------------------------------------------------------------------

import os
import shutil
import sys
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Environment of a command bench
# ----------------------------------------------------------------------

def environment():
    """Corner settings from signoff, with a typical default for hand runs."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError(
            "SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run the bench "
            "through 'signoff sim' or 'signoff run'")
    for name in (header, netlist):
        if not Path(name).is_file():
            raise SimulationError(f"missing file {name}")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    return {
        "header": header,
        "netlist": netlist,
        "workdir": workdir,
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        "sample": bool(os.environ.get("SIGNOFF_SEED")),
    }


def parameter(name, default):
    """A row's 'at' value, SIGNOFF_<NAME>, or the bench default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None or text == "":
        return default
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_{name.upper()}={text!r} is not a number")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run(deck_text, workdir, name):
    """Run one batch deck in workdir; raise on any ngspice error."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.spice"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as stream:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=workdir, stdout=stream,
            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}; see {log}")
    for marker in ("Error:", "error:", "ERROR", "Timestep too small",
                   "simulation(s) aborted", "doAnalyses:"):
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker}'; see {log}")
    return text


def transient(saves, step, stop, max_step, wave, written=None, start=0.0, state=None):
    """Control block of a batch transient that writes its vectors to wave.

    With state, every vector is kept and written to that binary raw file
    as well, so that a later deck can start from the last time point.
    """
    first = "0" if start == 0 else f"{start:.6e}"
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save all" if state else "save " + " ".join(saves),
        f"tran {step} {stop:.6e} {first} {max_step}",
        f"wrdata {wave} " + " ".join(written or saves),
        *([f"write {state}"] if state else []),
        ".endc",
        ".end",
        "",
    ]


def bench_main(main, name, *errors):
    """Run a command bench; a failure exits 1 with its reason."""
    try:
        main()
    except (MeasureError, SimulationError, ValueError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def include_lines(env, *files):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / f}" for f in files]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------

def read_last_point(path):
    """Time and every vector at the last point of an ngspice binary raw file.

    Only the header and the last row are read, because a run that keeps
    every node writes some hundreds of megabytes.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing raw file {path}")
    size = path.stat().st_size
    with open(path, "rb") as stream:
        head = b""
        while b"Binary:\n" not in head:
            chunk = stream.read(1 << 16)
            if not chunk:
                raise MeasureError(f"{path} is not a binary raw file")
            head += chunk
        marker = head.index(b"Binary:\n")
        fields, names = {}, []
        lines = head[:marker].decode(errors="replace").splitlines()
        for i, line in enumerate(lines):
            if line.startswith("Variables:"):
                names = [entry.split()[1] for entry in lines[i + 1:] if entry.strip()]
                break
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path} has no variable or point count")
        if fields.get("Flags", "").split() != ["real"]:
            raise MeasureError(f"{path} holds {fields.get('Flags')!r} data, real expected")
        if len(names) != count or count < 2 or names[0] != "time":
            raise MeasureError(f"{path} lists {len(names)} variables for {count}")
        body = size - marker - len(b"Binary:\n")
        if points < 1 or body != 8 * count * points:
            raise MeasureError(f"{path} holds {body} bytes for {points} points "
                               f"of {count} variables")
        stream.seek(size - 8 * count)
        row = np.frombuffer(stream.read(8 * count), dtype="<f8")
    if not np.all(np.isfinite(row)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return float(row[0]), dict(zip(names[1:], row[1:].tolist()))


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as stream:
        header = stream.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path} holds a garbled line: {error}")
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape[1]} columns for {len(header)} names")
    lower = [h.lower() for h in header]
    columns = {}
    for name in names:
        if name.lower() not in lower:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = data[:, lower.index(name.lower())]
    return columns
