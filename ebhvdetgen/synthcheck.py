import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .rules import ROOT

OUT = ROOT / "build" / "synthcheck"
TOP = "reg1"
DESIGN = f"module {TOP}(input clk, input d, output reg q);\n  always @(posedge clk) q <= d;\nendmodule\n"
FORBIDDEN = "ebhv_detff"           # every cell of this prefix stores on both CLK edges
TIMEOUT = 120                       # s


class SynthCheckError(Exception):
    pass


def script(lib):
    # dfflibmap runs with -map-only because, with every flip-flop of the library marked dont_use, its
    # legalisation stops yosys with an error. The register then stays an unmapped $_DFF_P_.
    return "\n".join([
        f"read_verilog {TOP}.v",
        f"synth -top {TOP}",
        f'dfflibmap -map-only -liberty "{lib}"',
        f'abc -liberty "{lib}"',
        "opt_clean",
        "tee -q -o cells.json stat -json",
        f"write_verilog -noattr {TOP}_mapped.v",
        "",
    ])


def cells_used(text, where="yosys stat"):
    """Count of each cell type in the top module, from the output of stat -json."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise SynthCheckError(f"{where}: cannot read the statistics ({err})") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    module = modules.get(f"\\{TOP}") if isinstance(modules, dict) else None
    if not isinstance(module, dict):
        raise SynthCheckError(f"{where}: no module {TOP} in the statistics")
    counts, total = module.get("num_cells_by_type"), module.get("num_cells")
    if (not isinstance(counts, dict) or not isinstance(total, int)
            or not all(isinstance(name, str) and isinstance(count, int) and count > 0
                       for name, count in counts.items())
            or sum(counts.values()) != total):
        raise SynthCheckError(f"{where}: cannot read the cell counts of {TOP}")
    return counts


def synthesise(lib, run_dir):
    """Cells of the posedge register after mapping onto the library lib, run in run_dir."""
    lib, run_dir = Path(lib).resolve(), Path(run_dir)
    if not lib.is_file():
        raise SynthCheckError(f"{lib}: Liberty file not found")
    if shutil.which("yosys") is None:
        raise SynthCheckError("yosys not found on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    stats = run_dir / "cells.json"
    stats.unlink(missing_ok=True)
    (run_dir / f"{TOP}.v").write_text(DESIGN)
    (run_dir / "synth.ys").write_text(script(lib))

    # abc keeps a cache of converted Liberty under TMPDIR, which is pointed at the run folder so that
    # two checks never share one.
    env = dict(os.environ, TMPDIR=str(run_dir.resolve()))
    try:
        done = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SynthCheckError(f"{run_dir}: yosys did not finish in {TIMEOUT} s") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise SynthCheckError(f"{run_dir}: yosys exited {done.returncode}; see yosys.log\n{tail}")
    if not stats.is_file():
        raise SynthCheckError(f"{stats}: yosys wrote no statistics")
    return cells_used(stats.read_text(), str(stats))


def check(lib, run_dir):
    """The cells of the register, after refusing a result that holds a double-edge flip-flop."""
    cells = synthesise(lib, run_dir)
    if not cells:
        raise SynthCheckError(f"{lib}: synthesis left no cell in {TOP}, so no register was checked")
    found = sorted(name for name in cells if name.startswith(FORBIDDEN))
    if found:
        raise SynthCheckError(f"{lib}: posedge register mapped onto {', '.join(found)}, which also stores on "
                              f"the falling edge (the cell must carry dont_use)")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebhvdetgen.synthcheck",
                                     description=f"synthesise a posedge register and refuse any {FORBIDDEN} cell")
    parser.add_argument("libs", nargs="+", type=Path, metavar="LIB")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)

    failed = 0
    for lib in arguments.libs:
        try:
            cells = check(lib, arguments.out / lib.stem)
        except (SynthCheckError, OSError) as error:
            print(f"synthcheck: FAIL {error}", file=sys.stderr)
            failed += 1
            continue
        used = ", ".join(f"{name} x{count}" for name, count in sorted(cells.items()))
        print(f"synthcheck: pass {lib}: {TOP} uses {used}, no {FORBIDDEN} cell")
    print(f"synthcheck: {len(arguments.libs) - failed} of {len(arguments.libs)} Liberty files pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
