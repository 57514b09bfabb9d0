import fcntl
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import spice
from .rules import ROOT

VARIANT = "ebhv_detff_cfi_bare_1"
VARIANT_CONFIG = "signoff/ebhv_bare.toml"
DECK = ROOT / "benches" / "detff_cfi_weakhigh.sp"
FIGURES = ("cfi_margin_v", "cfi_restored_v")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class WeakHighError(Exception):
    pass


# signoff extracts only the cells of signoff/ebhv.toml, and the variant without keepers is not one of them
# because it never enters the block. The variant is therefore extracted by signoff from its own configuration
# and its netlist put beside the library's.
def extract_variant(root, into):
    """signoff's extraction of the variant, copied into this run's folder.

    The six corners run side by side and signoff extract writes one file, so a lock keeps them apart."""
    built = root / "build" / "extracted" / f"{VARIANT}.spice"
    built.parent.mkdir(parents=True, exist_ok=True)
    with open(built.parent / f".{VARIANT}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["signoff", "extract", VARIANT_CONFIG, VARIANT], cwd=root, capture_output=True,
                              text=True)
        if done.returncode != 0:
            raise WeakHighError(f"signoff extract {VARIANT_CONFIG} {VARIANT} failed:\n{done.stdout}{done.stderr}")
        if not built.is_file():
            raise WeakHighError(f"signoff extract wrote no {built}")
        copy = Path(into) / "variant.spice"
        shutil.copyfile(built, copy)
    if not re.search(rf"^\.subckt\s+{VARIANT}\s", copy.read_text(), re.I | re.M):
        raise WeakHighError(f"{copy}: no .subckt {VARIANT}")
    return copy


def deck(header, library, variant, bench=DECK):
    """The bench with signoff's header and both netlists in front of it, as signoff lays out its own decks.

    The header sets vdd for the corner. ngspice in its default mode refuses the deck's own vdd={vdd}, which
    signoff's decks may hold, so that one assignment is dropped."""
    head = Path(header).read_text().splitlines()
    if not any(re.match(r"\.param\s+vdd\s*=", line, re.I) for line in head):
        raise WeakHighError(f"{header}: no .param vdd")
    lines = Path(bench).read_text().splitlines()
    title, body = lines[0], [re.sub(r"\s+vdd=\{vdd\}", "", line) if line.lower().startswith(".param") else line
                             for line in lines[1:]]
    return "\n".join([title] + head + [f".include {library}", f".include {variant}"] + body) + "\n"


def figures(log):
    """The two figures that the bench echoes; a missing or garbled one is an error."""
    return spice.read_measures(log, FIGURES, where="weakhigh bench")


def main(argv=None):
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    try:
        if missing:
            raise WeakHighError(f"not run by signoff: {', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        variant = extract_variant(ROOT, folder)
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], variant)
        log = spice.run(text, folder, deck_name="run.sp", log_name="run.log")
        values = figures(log)
    except (WeakHighError, spice.SpiceError, OSError) as err:
        print(f"weakhigh: {err}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
