import json
import os
import platform
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

from . import lctech

# lclayout takes the channel type from the first letter of the model name, so the kit's
# sg13_hv_nmos would be read as a PMOS. Its own netlist therefore uses these names.
LCLAYOUT_MODELS = ("nmos", "pmos")

STALE = "stale placement"
ERROR_LINE = re.compile(r"^\d{4}-\d\d-\d\d \d\d:\d\d:\d\d\s+\S+\s+(?:ERROR|CRITICAL): (.*)$", re.M)
EXCEPTION_LINE = re.compile(r"^(?:[A-Za-z_.]*(?:Error|Exception)): (.*)$", re.M)


@dataclass
class Outcome:
    ok: bool
    gds: Optional[Path]
    error: str
    stale: bool
    log: Path
    timed_out: bool = False


@dataclass
class _Attempt:
    ok: bool
    error: str
    gds: Path
    log: Path
    timed_out: bool = False


def executable():
    """The lclayout entry point beside this interpreter, else the one on PATH."""
    beside = Path(sys.executable).parent / "lclayout"
    if beside.is_file():
        return beside
    found = shutil.which("lclayout")
    return Path(found) if found else beside


def last_error(text):
    """lclayout's own last error lines from its log, or the last line of a traceback."""
    errors = []
    for message in ERROR_LINE.findall(text):
        message = message.strip()
        if message and message not in errors:
            errors.append(message)
    if errors:
        return "; ".join(errors[-2:])
    exceptions = EXCEPTION_LINE.findall(text)
    if exceptions:
        return exceptions[-1].strip()
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def write_netlist(cell, rules, path):
    sub = cell.subckt(rules)
    models = dict(zip((rules["device.nmos"], rules["device.pmos"]), LCLAYOUT_MODELS))
    lines = [f".SUBCKT {sub.name} {' '.join(sub.ports)}"]
    for device in sub.devices:
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{models[device.model]} w={device.width_um:g}u l={device.length_um:g}u")
    lines.append(".ENDS")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def _run_once(cell, rules, run_dir, tech, netlist, work_placement, program, log):
    out_dir = run_dir / "raw"
    gds = out_dir / f"{cell.name}.gds"
    if gds.exists():
        gds.unlink()
    out_dir.mkdir(parents=True, exist_ok=True)

    # lclayout also walks sets of objects hashed by address, so its routing changed from run to run
    # until address randomisation was switched off for it with setarch -R.
    setarch = shutil.which("setarch")
    if setarch is None:
        return _Attempt(False, "setarch not found, so lclayout cannot run with fixed addresses", gds, log)
    command = [setarch, platform.machine(), "-R", str(program),
               "--cell", cell.name, "--netlist", str(netlist), "--tech", str(tech), "--output-dir", str(out_dir), "--placement-file", str(work_placement),
               "--place-max-candidates", str(rules["lclayout.place_max_candidates"]),
               "--route-max-iter", str(rules["lclayout.route_max_iter"])]
    limit = rules["lclayout.time_limit"]
    with open(log, "w") as sink:
        sink.write("# " + " ".join(command) + "\n")
        sink.flush()
        try:
            # The hash seed is fixed because lclayout walks sets of net names too.
            process = subprocess.Popen(command, stdout=sink, stderr=subprocess.STDOUT, cwd=run_dir,
                                       start_new_session=True, env=dict(os.environ, PYTHONHASHSEED="0"))
        except OSError as err:
            return _Attempt(False, f"lclayout could not be started: {err}", gds, log)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            # Kill the whole session, because lclayout may have started solver processes.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            code = None

    text = Path(log).read_text(errors="replace")
    own = last_error(text)
    if code is None:
        return _Attempt(False, f"lclayout did not finish within {limit} s" + (f" ({own})" if own else ""), gds, log,
                        timed_out=True)
    if code != 0:
        return _Attempt(False, own or f"lclayout exited with code {code} and printed no error", gds, log)
    if "LVS result: SUCCESS" not in text:
        return _Attempt(False, own or "lclayout exited 0 without reporting LVS success", gds, log)
    if not gds.is_file():
        return _Attempt(False, f"lclayout exited 0 but wrote no {gds.name}", gds, log)
    if not work_placement.is_file():
        return _Attempt(False, f"lclayout exited 0 but wrote no {work_placement.name}", gds, log)
    return _Attempt(True, "", gds, log)


def _commit_placement(work_placement, placement):
    data = json.loads(work_placement.read_text())
    data["generator"] = "lclayout, run by ebhvdetgen.lclayout_engine; rewritten only after a run that passed lclayout's LVS"
    text = json.dumps(data, indent=1, sort_keys=True) + "\n"
    placement = Path(placement)
    if placement.is_file() and placement.read_text() == text:
        return
    placement.parent.mkdir(parents=True, exist_ok=True)
    temporary = placement.with_name(placement.name + ".part")
    temporary.write_text(text)
    temporary.replace(placement)


def run(cell, rules, run_dir, placement, write_placement, *, program=None, tech_path=None):
    """Lay out one cell with lclayout in run_dir and return an Outcome; never raises.

    The GDS of the outcome is lclayout's own, before ebhvdetgen.postpass.finish."""
    run_dir = Path(run_dir).resolve()
    log = run_dir / f"{cell.name}.lclayout.log"
    work_placement = run_dir / f"{cell.name}.placement.json"
    try:
        run_dir.mkdir(parents=True, exist_ok=True)
        for old in (work_placement, log, run_dir / f"{cell.name}.lclayout.stale.log"):
            if old.exists():
                old.unlink()
        program = Path(program).resolve() if program else executable()
        if not program.is_file():
            return Outcome(False, None, f"lclayout not found at {program}", False, log)
        if tech_path is None:
            tech = lctech.write_tech(rules, run_dir / "sg13g2_hv_lctech.py")
        else:
            tech = Path(tech_path).resolve()
            if not tech.is_file():
                return Outcome(False, None, f"technology file {tech} not found", False, log)
        netlist = write_netlist(cell, rules, run_dir / f"{cell.name}.sp")

        # COMMITTED PLACEMENT FIRST
        stale, stale_error = False, ""
        committed = Path(placement) if placement else None
        if committed is not None and committed.is_file():
            shutil.copyfile(committed, work_placement)
            attempt = _run_once(cell, rules, run_dir, tech, netlist, work_placement, program, log)
            if attempt.ok:
                return _finish(attempt, work_placement, committed, write_placement, False, "", log)
            stale, stale_error = True, attempt.error
            log.replace(run_dir / f"{cell.name}.lclayout.stale.log")
            if work_placement.exists():
                work_placement.unlink()

        # FRESH PLACEMENT
        attempt = _run_once(cell, rules, run_dir, tech, netlist, work_placement, program, log)
        return _finish(attempt, work_placement, committed, write_placement, stale, stale_error, log)
    except Exception as err:
        if work_placement.exists():
            work_placement.unlink()
        return Outcome(False, None, f"{type(err).__name__}: {err}", False, log)


def _finish(attempt, work_placement, committed, write_placement, stale, stale_error, log):
    note = f"{STALE}: {stale_error}" if stale else ""
    if not attempt.ok:
        # A failed run's placement file is the candidate that did not route; lclayout would reload it.
        if work_placement.exists():
            work_placement.unlink()
        error = f"{attempt.error} (after {note})" if stale else attempt.error
        return Outcome(False, None, error, stale, log, timed_out=attempt.timed_out)
    if write_placement and committed is not None:
        _commit_placement(work_placement, committed)
    return Outcome(True, attempt.gds, note, stale, log)
