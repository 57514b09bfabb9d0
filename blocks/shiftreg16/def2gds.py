import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
BLOCK = ROOT / "build" / "block"


def fail(message):
    print(f"def2gds: {message}", file=sys.stderr)
    sys.exit(1)


def contents(layout, cell):
    """Shapes and texts of a flat cell by GDS layer and datatype, whatever names the layers carry."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.shapes(index)
        if shapes.is_empty():
            continue
        texts = sorted((text.string, text.x, text.y) for text in
                       (shape.text for shape in shapes.each(db.Shapes.STexts)))
        region, known_texts = found.get((info.layer, info.datatype), (db.Region(), []))
        found[(info.layer, info.datatype)] = (region + db.Region(shapes), known_texts + texts)
    return found


def same_cell(ours, built_gds, name):
    """True when the cell in the block has exactly the shapes and texts of the built GDS."""
    built = db.Layout()
    built.read(str(built_gds))
    if built.cell(name) is None or ours.cell(name).child_cells() or built.cell(name).child_cells():
        return False
    if abs(built.dbu - ours.dbu) > 1e-12:
        return False
    mine, theirs = contents(ours, ours.cell(name)), contents(built, built.cell(name))
    if mine.keys() != theirs.keys():
        return False
    return all((mine[key][0] ^ theirs[key][0]).is_empty() and sorted(mine[key][1]) == sorted(theirs[key][1])
               for key in mine)


def main():
    cells = sorted(path.stem for path in (ROOT / "build" / "lef").glob("ebhv_*.lef") if path.stem != "ebhv_site")
    missing = [name for name in cells if not (ROOT / "build" / "gds" / f"{name}.gds").is_file()]
    if missing:
        fail(f"no built GDS for {', '.join(missing)}")

    # LEF AND DEF
    # Cell geometry never comes from LEF: every macro is taken from its built GDS by its FOREIGN name.
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(LAYER_MAP)
    config.lef_files = [str(TECH_LEF), str(ROOT / "lef" / "ebhv_site.lef")] + \
                       [str(ROOT / "build" / "lef" / f"{name}.lef") for name in cells]
    config.read_lef_with_def = False
    config.macro_layout_files = [str(ROOT / "build" / "gds" / f"{name}.gds") for name in cells]
    config.macro_resolution_mode = 2
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(BLOCK / "6_final.def"), options)

    top = layout.top_cells()
    if len(top) != 1 or top[0].name != "shiftreg16":
        fail(f"expected the one top cell shiftreg16, got {[cell.name for cell in top]}")
    used = sorted({layout.cell(inst.cell_index).name for inst in top[0].each_inst()})
    unknown = [name for name in used if name not in cells and not name.startswith("VIA_")]
    if unknown:
        fail(f"cells without a built GDS: {', '.join(unknown)}")

    # CELLS AS BUILT
    for name in used:
        if name in cells and not same_cell(layout, ROOT / "build" / "gds" / f"{name}.gds", name):
            fail(f"{name} in the block differs from build/gds/{name}.gds")
    print(f"def2gds: {', '.join(name for name in used if name in cells)} as built")

    layout.write(str(BLOCK / "6_final.gds"))
    print(f"def2gds: wrote {BLOCK / '6_final.gds'}")


if __name__ == "__main__":
    main()
