"""Turn build/stage_times.tsv into the CI time table, with each line against its budget."""
import json
import os
import subprocess
import sys
from pathlib import Path

# Budgets in minutes, the lines of the plan's budget table. The tests and our own constraint and
# clock-to-Q checks share its 6 minutes. The sign-off of the fallback drawings and of the variants
# without keepers are drawn checks run as stages of their own, so they take their 4 minutes from the
# sign-off's 30. The total of 60 minutes binds.
BUDGET_MINUTES = {
    "install": 2,
    "build": 2,
    "characterise": 15,
    "block": 5,
    "pytest": 3,
    "constcheck": 2,
    "clocktoq": 1,
    "fallback": 2,
    "variants": 2,
    "signoff": 26,
}
TOTAL_MINUTES = 60

# The plan's three sign-off groups, by the checks of signoff's report
SIGNOFF_GROUPS = {
    "drawn": ("drc", "abutment", "lvs", "pex", "lef", "original", "routed"),
    "resimulation": ("logic", "liberty", "arcs"),
    "benches": ("spec", "faults"),
}
SIGNOFF_GROUP_MINUTES = {"drawn": 5, "resimulation": 15, "benches": 25}


class TimesError(Exception):
    pass


def read(path):
    rows = []
    try:
        text = open(path).read()
    except OSError as err:
        raise TimesError(f"{path}: {err.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split("\t")
        if len(parts) != 3 or parts[0] not in BUDGET_MINUTES:
            raise TimesError(f"{path}:{number}: cannot read {line!r}")
        try:
            seconds, status = int(parts[1]), int(parts[2])
        except ValueError:
            raise TimesError(f"{path}:{number}: cannot read {line!r}") from None
        if seconds < 0:
            raise TimesError(f"{path}:{number}: negative time")
        rows.append((parts[0], seconds, status))
    if not rows:
        raise TimesError(f"{path}: no stages")
    return rows


def table(rows, cores):
    lines = [f"| Stage | Wall time (s) | Budget (s) | Within | Exit |", "|---|---|---|---|---|"]
    over = []
    for name, seconds, status in rows:
        budget = BUDGET_MINUTES[name] * 60
        within = seconds <= budget
        if not within:
            over.append(name)
        lines.append(f"| {name} | {seconds} | {budget} | {'yes' if within else 'no'} | {status} |")
    total = sum(seconds for _, seconds, _ in rows)
    if total > TOTAL_MINUTES * 60:
        over.append("total")
    lines.append(f"| total | {total} | {TOTAL_MINUTES * 60} | {'yes' if total <= TOTAL_MINUTES * 60 else 'no'} | |")
    head = ["Written by scripts/ci_times.py from the stage times of one .ci/run "
            f"at commit {commit()}, with {cores} cores available to it.", ""]
    return "\n".join(head + lines) + "\n", over


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def read_corners(path):
    """Points and ngspice seconds of each corner, as the characteriser wrote them."""
    try:
        text = open(path).read()
    except OSError as err:
        raise TimesError(f"{path}: {err.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split("\t")
        try:
            if len(parts) != 3:
                raise ValueError
            points, seconds = int(parts[1]), float(parts[2])
        except ValueError:
            raise TimesError(f"{path}:{number}: cannot read {line!r}") from None
        if points <= 0 or seconds < 0:
            raise TimesError(f"{path}:{number}: {line!r} is not a run")
        rows.append((parts[0], points, seconds))
    if not rows:
        raise TimesError(f"{path}: no corners")
    return rows


def corner_table(rows):
    lines = ["", "Characterisation by corner (ngspice seconds add up the runs of the corner, which share the cores):",
             "", "| Corner | Points | ngspice (s) |", "|---|---|---|"]
    lines += [f"| {corner} | {points} | {seconds:.1f} |" for corner, points, seconds in rows]
    return "\n".join(lines) + "\n"


def read_signoff(folder):
    """Seconds of each sign-off group from report.json, and ngspice seconds and runs of each bench.

    A bench run is timed from its deck (run.sp) to its log (run.log), the two files that signoff writes
    before and after ngspice."""
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        checks = report["checks"]
        seconds = {name: float(check["seconds"]) for name, check in checks.items()}
    except OSError as err:
        raise TimesError(f"{folder}/report.json: {err.strerror}") from None
    except (ValueError, KeyError, TypeError, AttributeError):
        raise TimesError(f"{folder}/report.json: cannot read the seconds of each check") from None
    groups = {}
    for group, names in SIGNOFF_GROUPS.items():
        missing = [name for name in names if name not in seconds]
        if missing:
            raise TimesError(f"{folder}/report.json: no check {', '.join(missing)}")
        groups[group] = sum(seconds[name] for name in names)
    benches = {}
    for deck in sorted((folder / "spec").glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise TimesError(f"{deck.parent}: no run.log, so the run cannot be timed")
        runs, total = benches.get(deck.parent.parent.name, (0, 0.0))
        benches[deck.parent.parent.name] = (runs + 1, total + log.stat().st_mtime - deck.stat().st_mtime)
    if not benches:
        raise TimesError(f"{folder}/spec: no bench runs")
    return groups, benches


def signoff_table(groups, benches):
    lines = ["", "Sign-off by the plan's groups (seconds of signoff's own checks, which run side by side, so "
             "the groups add up to more than the stage):", "",
             "| Group | Checks | Time (s) | Budget (s) | Within |", "|---|---|---|---|---|"]
    over = []
    for group, seconds in groups.items():
        budget = SIGNOFF_GROUP_MINUTES[group] * 60
        within = seconds <= budget
        if not within:
            over.append(f"signoff_{group}")
        lines.append(f"| {group} | {', '.join(SIGNOFF_GROUPS[group])} | {seconds:.1f} | {budget} | "
                     f"{'yes' if within else 'no'} |")
    lines += ["", "Bench runs of the spec check (deck written to log written, summed over the corners):", "",
              "| Bench | Runs | ngspice (s) |", "|---|---|---|"]
    lines += [f"| {bench} | {runs} | {seconds:.1f} |" for bench, (runs, seconds) in benches.items()]
    return "\n".join(lines) + "\n", over


def pending_stages(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise TimesError(f"{path}: {err.strerror}") from None
    return {line.split()[0].split(":")[2] for line in lines
            if line.startswith("plan:time:") and len(line.split()[0].split(":")) == 3}


def main(argv):
    signoff = None
    if "--signoff" in argv:
        position = argv.index("--signoff")
        if position + 1 >= len(argv):
            print("ci_times: --signoff needs the sign-off folder", file=sys.stderr)
            return 2
        signoff = argv[position + 1]
        argv = argv[:position] + argv[position + 2:]
    if len(argv) not in (3, 4):
        print("usage: ci_times.py STAGE_TIMES.tsv PENDING [CORNERS.tsv] [--signoff FOLDER]", file=sys.stderr)
        return 2
    try:
        stages = read(argv[1])
        text, over = table(stages, len(os.sched_getaffinity(0)))
        if any(name == "characterise" and status == 0 for name, _, status in stages):
            if len(argv) != 4:
                raise TimesError("the characterisation ran, and its corner times were not given")
            text += corner_table(read_corners(argv[3]))
        if any(name == "signoff" for name, _, _ in stages):
            if signoff is None:
                raise TimesError("the sign-off ran, and its folder was not given")
            more, late = signoff_table(*read_signoff(signoff))
            text += more
            over += late
        listed = pending_stages(argv[2])
    except TimesError as err:
        print(f"ci_times: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    unlisted = [name for name in over if name not in listed]
    if over:
        sys.stdout.write(f"\nOver budget: {', '.join(over)}\n")
    if unlisted:
        print(f"ci_times: over budget with no plan:time row in {argv[2]}: {', '.join(unlisted)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
