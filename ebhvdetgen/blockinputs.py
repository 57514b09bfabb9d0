import argparse
import hashlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = Path("build") / "block" / "inputs.sha256"
# Every file of the tree that place and route, GDS and timing of the block read. The kit's technology
# LEF, layer map and extraction rules are read from PDK_ROOT and are not recorded.
INPUTS = (
    "blocks/shiftreg16/run", "blocks/shiftreg16/*.v", "blocks/shiftreg16/*.sdc", "blocks/shiftreg16/*.tcl",
    "blocks/shiftreg16/def2gds.py", "platform/ebhv/*.tcl", "lef/ebhv_site.lef", "build/lef/*.lef",
    "build/gds/*.gds", "build/lib/*.lib",
)
LINE = re.compile(r"^([0-9a-f]{64}) [ *](\S.*)$")


class StaleBlock(Exception):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def inputs(root=ROOT):
    """Every input file as a path relative to root; a pattern that matches nothing fails."""
    root = Path(root)
    found = set()
    for pattern in INPUTS:
        matched = [path for path in root.glob(pattern) if path.is_file()]
        if not matched:
            raise StaleBlock(f"{root / pattern}: no input file of the block")
        found.update(path.relative_to(root).as_posix() for path in matched)
    return sorted(found)


def write(root=ROOT, record=None):
    root = Path(root)
    record = root / (record or RECORD)
    lines = [f"{digest(root / name)}  {name}\n" for name in inputs(root)]
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("".join(lines))
    return record


def check(root=ROOT, record=None):
    """Raise StaleBlock unless every input recorded when build/block was made is unchanged, as sha256sum -c."""
    root = Path(root)
    record = root / (record or RECORD)
    if not record.is_file():
        raise StaleBlock(f"{record}: no record of the block inputs; run make block")
    recorded, problems = {}, []
    for number, line in enumerate(record.read_text().splitlines(), 1):
        match = LINE.match(line)
        if not match:
            raise StaleBlock(f"{record}:{number}: cannot read {line[:40]!r}")
        if match.group(2) in recorded:
            raise StaleBlock(f"{record}:{number}: {match.group(2)} recorded twice")
        recorded[match.group(2)] = match.group(1)
    if not recorded:
        raise StaleBlock(f"{record}: no files recorded")

    for name, value in recorded.items():
        path = root / name
        if not path.is_file():
            problems.append(f"{name}: missing since build/block was made")
        elif digest(path) != value:
            problems.append(f"{name}: changed since build/block was made")

    # A new input, such as another cell LEF, was not there when the block was made.
    try:
        current = inputs(root)
    except StaleBlock as err:
        problems.append(str(err))
        current = []
    problems += [f"{name}: not recorded when build/block was made" for name in current if name not in recorded]
    if problems:
        raise StaleBlock("build/block is older than its inputs; run make block\n" + "\n".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebhvdetgen.blockinputs",
                                     description="Records or checks the hashes of the files build/block is made from.")
    parser.add_argument("action", choices=("write", "check"))
    parser.add_argument("--root", default=str(ROOT))
    args = parser.parse_args(argv)
    try:
        if args.action == "write":
            print(f"blockinputs: wrote {write(args.root)}")
        else:
            check(args.root)
    except StaleBlock as err:
        print(f"blockinputs: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
