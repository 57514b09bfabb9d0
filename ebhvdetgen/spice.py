import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .rules import ROOT, read_toml

MODELS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def model(self):
        return MODELS[self.process]


def corners(path=ROOT / "signoff" / "ebhv.limits.toml"):
    data = read_toml(path, SpiceError, "corner table")
    found = []
    for entry in data.get("corner", []):
        if entry.get("process") not in MODELS:
            raise SpiceError(f"{path}: corner {entry.get('name')!r} has no known process")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not found:
        raise SpiceError(f"{path}: no corners")
    return found


def read_measures(text, names, where="ngspice log"):
    """Values of the named measures; a missing, failed or garbled one is an error, never zero."""
    values = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if not lines:
            failed = re.search(rf"{re.escape(name)}.*failed", text, re.I)
            raise SpiceError(f"{where}: measure {name} {'failed' if failed else 'is missing'}")
        if len(lines) > 1:
            raise SpiceError(f"{where}: measure {name} printed {len(lines)} times")
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})(\s.*)?", lines[0])
        if not match:
            raise SpiceError(f"{where}: cannot read {lines[0].strip()!r}")
        values[name] = float(match.group(1))
    return values


# ngspice's last resorts for an operating point: a bistable or badly conditioned circuit can land anywhere.
FALLBACK = re.compile(r"source stepping failed|transient op started", re.I)


def converged(log, where="ngspice log"):
    """Refuse a run whose operating point was only reached through a pseudo-transient."""
    match = FALLBACK.search(log)
    if match:
        raise SpiceError(f"{where}: the operating point did not converge ({match.group(0)})")
    return log


def run(deck, run_dir, timeout=600, deck_name="deck.sp", log_name="ngspice.log"):
    """Run one ngspice deck in its own folder, on one thread, with the kit's .spiceinit beside it."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, and they spin when runs share the cores.
    init = kit.file("ihp-sg13g2", "libs.tech/ngspice/.spiceinit").read_text()
    (run_dir / ".spiceinit").write_text("set num_threads=1\n" + init)
    (run_dir / deck_name).write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{run_dir}: ngspice did not finish in {timeout} s") from None
    log = done.stdout + done.stderr
    (run_dir / log_name).write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise SpiceError(f"{run_dir}: ngspice failed (exit {done.returncode}); see {log_name}")
    return log
