import os
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import celltable, fallback, kit, rules as rules_module
from .rules import ROOT


class BuildError(Exception):
    pass


@dataclass
class CellResult:
    name: str
    engine: str
    why: str
    gds: Path
    width_um: float
    height_um: float
    seconds: float
    lclayout_error: str = ""
    stale: bool = False
    notes: list = field(default_factory=list)


def run_name():
    """Names the run in reports: the commit it was built from and whether the tree differed."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "make (no git commit)"
    return f"make at {commit}{' with local changes' if dirty else ''}"


def _layout_size(gds, name, rules):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise BuildError(f"{gds}: no top cell {name}")
    index = layout.find_layer(*rules.layer("prBoundary.boundary"))
    if index is None or cell.shapes(index).is_empty():
        raise BuildError(f"{gds}: no prBoundary in {name}")
    bbox = db.Region(cell.shapes(index)).bbox()
    return round(bbox.width() * layout.dbu, 3), round(bbox.height() * layout.dbu, 3)


def build_cell(cell, rules, out_dir, tech_path=None, write_placement=False, cells_dir=None):
    """Lay out one cell: lclayout first where the table allows, the klayout.db drawing otherwise."""
    from . import lclayout_engine, postpass

    cells_dir = Path(cells_dir or ROOT / "cells")
    out_dir = Path(out_dir)
    gds = out_dir / "gds" / f"{cell.name}.gds"
    started = time.monotonic()
    cell.subckt(rules)

    error, stale = "", False
    if cell.engine == "auto":
        outcome = lclayout_engine.run(cell, rules, out_dir / "run" / "lclayout" / cell.name,
                                      placement=cells_dir / f"{cell.name}.placement.json",
                                      write_placement=write_placement, tech_path=tech_path)
        stale = outcome.stale
        if outcome.timed_out:
            # A time-out says nothing about the cell, so it stops the build instead of choosing the engine.
            raise BuildError(f"{cell.name}: {outcome.error}; see {outcome.log}")
        if outcome.ok:
            gds.parent.mkdir(parents=True, exist_ok=True)
            postpass.finish(outcome.gds, cell, rules, gds)
            width, height = _layout_size(gds, cell.name, rules)
            return CellResult(cell.name, "lclayout", "lclayout exited 0 with its own LVS passing", gds,
                              width, height, time.monotonic() - started, stale=stale)
        error = outcome.error or "lclayout failed without an error line"
        why = "lclayout failed"
    else:
        why = f"pinned in the cell table: {cell.reason}"

    fallback.draw(cell, rules, gds, cells_dir)
    width, height = _layout_size(gds, cell.name, rules)
    return CellResult(cell.name, "klayout.db", why, gds, width, height, time.monotonic() - started,
                      lclayout_error=error, stale=stale)


def write_report(results, path, run, short=False):
    lines = ["# Layout engines", "", f"Written by ebhvdetgen.build from the run: {run}.", ""]
    lines += ["| Cell | Engine | Why | Size (um) |", "|---|---|---|---|"]
    for result in results:
        why = result.why + (" (stale placement, retried without it)" if result.stale else "")
        lines.append(f"| {result.name} | {result.engine} | {why} | {result.width_um:.2f} x {result.height_um:.2f} |")
    quoted = [r for r in results if r.lclayout_error]
    if quoted:
        lines += ["", "## lclayout errors", ""]
        for result in quoted:
            lines += [f"{result.name}:", "", "```", result.lclayout_error.strip(), "```", ""]
    if not short:
        lines += ["", "| Cell | Seconds |", "|---|---|"]
        lines += [f"| {r.name} | {r.seconds:.1f} |" for r in results]
    from .lef import write_atomic

    write_atomic(path, "\n".join(lines).rstrip() + "\n")


def build(out_dir=ROOT / "build", names=None, write_placement=False, table=celltable.TABLE, variants=None):
    """Lay out the cells of the table and, with a variants table, the study variants into out_dir/variants."""
    from . import lclayout_engine, lctech, lef

    rules = rules_module.load()
    rules_module.check_layers(rules, kit.layer_properties(rules["kit"]))
    cells = celltable.load(table)
    cells_dir = Path(table).parent
    studied = celltable.load(variants) if variants else {}
    clash = sorted(set(cells) & set(studied))
    if clash:
        raise BuildError(f"a study variant may not share a library cell's name: {', '.join(clash)}")
    for variant in studied.values():
        if variant.base not in cells:
            raise BuildError(f"{variant.name}: its base cell {variant.base!r} is not in the cell table")
        celltable.check_variant(variant, cells[variant.base], rules)
    if names:
        unknown = [n for n in names if n not in cells and n not in studied]
        if unknown:
            raise BuildError(f"not in the cell table: {', '.join(unknown)}")
        # A variant drawn from a named cell is drawn again with it, so that the two never part.
        studied = {n: v for n, v in studied.items() if n in names or v.base in names}
        cells = {n: cells[n] for n in names if n in cells}
    for cell in list(cells.values()) + list(studied.values()):
        cell.subckt(rules)
    if any(cell.engine == "auto" for cell in cells.values()):
        if not lclayout_engine.executable().is_file():
            raise BuildError(f"lclayout not found at {lclayout_engine.executable()}; install requirements.txt")
        if shutil.which("setarch") is None:
            raise BuildError("setarch not found; lclayout needs it (package util-linux)")

    out_dir = Path(out_dir)
    tech_path = out_dir / "lclayout" / "ebhv_tech.py"
    lctech.write_tech(rules, tech_path)

    results = [build_cell(cell, rules, out_dir, tech_path, write_placement, cells_dir) for cell in cells.values()]

    # The klayout.db drawings are kept signed off beside lclayout's, so the fallback is always ready.
    for result in results:
        cell = cells[result.name]
        drawn = out_dir / "gds_fallback" / f"{cell.name}.gds"
        if result.engine == "klayout.db":
            drawn.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(result.gds, drawn)
        elif fallback.script_path(cell.name, cells_dir).is_file():
            fallback.draw(cell, rules, drawn, cells_dir)
        else:
            continue
        lef.write_cell(drawn, cell, rules, out_dir / "lef_fallback" / f"{cell.name}.lef")

    lef.write_site(rules, out_dir / "lef" / "ebhv_site.lef")
    for result in results:
        cell = cells[result.name]
        lef.write_cell(result.gds, cell, rules, out_dir / "lef" / f"{cell.name}.lef")

    # Study variants go to out_dir/variants only, so that no library view can pick them up.
    for cell in studied.values():
        started = time.monotonic()
        gds = fallback.draw(cell, rules, out_dir / "variants" / "gds" / f"{cell.name}.gds")
        lef.write_cell(gds, cell, rules, out_dir / "variants" / "lef" / f"{cell.name}.lef")
        width, height = _layout_size(gds, cell.name, rules)
        results.append(CellResult(cell.name, "klayout.db", f"study variant, {cell.reason}", gds, width, height,
                                  time.monotonic() - started))

    run = run_name()
    write_report(results, out_dir / "report.md", run)
    write_report(results, out_dir / "layout_engines.md", run, short=True)
    return results


def engines(out_dir):
    """Layout engine of each cell, read back from the build's short report."""
    path = Path(out_dir) / "layout_engines.md"
    if not path.is_file():
        raise BuildError(f"{path}: not built; run the layout first")
    found = {}
    for line in path.read_text().splitlines():
        cells = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(cells) == 4 and cells[0].startswith("ebhv_"):
            found[cells[0]] = cells[1]
    return found


def characterise_views(out_dir=ROOT / "build", table=celltable.TABLE):
    """Liberty at every corner from ngspice, then the views that read it: Verilog delays and datasheets."""
    from . import characterise, datasheet, liberty, spice, verilog

    out_dir = Path(out_dir)
    settings = characterise.settings()
    corners = spice.corners()
    characterise.characterise(out_dir, table, corners)
    cells = celltable.load(table)
    library = liberty.read(out_dir / "lib" / f"ebhv_{settings.verilog_corner}.lib")
    used = engines(out_dir)
    run = run_name()
    missing = [name for name in cells if name not in used]
    if missing:
        raise BuildError(f"no layout engine for {', '.join(missing)} in {out_dir / 'layout_engines.md'}")
    for cell in cells.values():
        verilog.write_cell(cell, out_dir / "verilog" / f"{cell.name}.v", verilog.specify(library, cell.name),
                           timing_corner=settings.verilog_corner,
                           pulse_widths=verilog.pulse_widths(library, cell.name))
        datasheet.write(cell, corners, out_dir / "lib", out_dir / "lef" / f"{cell.name}.lef",
                        out_dir / "gds" / f"{cell.name}.gds", used[cell.name], run, out_dir / "doc" / "cells")


def publish(out_dir=ROOT / "build"):
    """Copy the built LEF, Liberty, Verilog, datasheets and short report into the repository, all or nothing."""
    from . import spice

    out_dir = Path(out_dir)
    cells = celltable.load()
    pairs = [(out_dir / "lef" / "ebhv_site.lef", ROOT / "lef" / "ebhv_site.lef"),
             (out_dir / "layout_engines.md", ROOT / "reports" / "layout_engines.md"),
             (out_dir / "block" / "block_shiftreg16.md", ROOT / "reports" / "block_shiftreg16.md")]
    for corner in spice.corners():
        pairs.append((out_dir / "lib" / f"ebhv_{corner.name}.lib", ROOT / "lib" / f"ebhv_{corner.name}.lib"))
    for name in cells:
        pairs.append((out_dir / "lef" / f"{name}.lef", ROOT / "lef" / f"{name}.lef"))
        pairs.append((out_dir / "verilog" / f"{name}.v", ROOT / "verilog" / f"{name}.v"))
        for suffix in (".md", ".png"):
            pairs.append((out_dir / "doc" / "cells" / f"{name}{suffix}", ROOT / "doc" / "cells" / f"{name}{suffix}"))
    missing = [str(src) for src, _ in pairs if not src.is_file()]
    if missing:
        raise BuildError(f"nothing published; not built: {', '.join(missing)}")
    partials = []
    try:
        for src, dst in pairs:
            dst.parent.mkdir(parents=True, exist_ok=True)
            partials.append(dst.with_name(dst.name + ".partial"))
            shutil.copyfile(src, partials[-1])
    except BaseException:
        for partial in partials:
            partial.unlink(missing_ok=True)
        raise
    for partial, (_, dst) in zip(partials, pairs):
        partial.replace(dst)


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="ebhvdetgen")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="lay out the cells and write every view into build/")
    make.add_argument("cells", nargs="*")
    make.add_argument("--write-placement", action="store_true",
                      help="copy lclayout placements that routed into cells/ (never in CI)")
    sub.add_parser("characterise", help="Liberty at every corner from ngspice, Verilog delays and datasheets")
    sub.add_parser("publish", help="copy the built views and the engine report into the repository")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            if args.write_placement and os.environ.get("CI"):
                raise BuildError("CI never writes placements into cells/")
            for result in build(names=args.cells or None, write_placement=args.write_placement,
                                variants=celltable.VARIANTS):
                print(f"{result.name}: {result.engine} ({result.why}), {result.width_um:.2f} x {result.height_um:.2f} um")
        elif args.command == "characterise":
            characterise_views()
        else:
            publish()
    except Exception as err:
        print(f"ebhvdetgen: {err}", file=sys.stderr)
        return 1
    return 0
