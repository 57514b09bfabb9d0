import shutil

import pytest

from ebhvdetgen import build, cdl, celltable, rules as rules_module
from ebhvdetgen.rules import ROOT

RULES = rules_module.load()
VARIANT = "ebhv_detff_cfi_bare_1"
BASE = "ebhv_detff_cfi_1"


def tables(tmp_path):
    cells = tmp_path / "cells"
    variants = tmp_path / "variants"
    shutil.copytree(ROOT / "cells", cells)
    shutil.copytree(ROOT / "variants", variants)
    # drawn_by is relative to the variants table, so the copy points at the copied script
    return cells, variants


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


def check(cells, variants):
    base = celltable.load(cells / "cells.toml")[BASE]
    variant = celltable.load(variants / "variants.toml")[VARIANT]
    celltable.check_variant(variant, base, RULES)


def test_the_variant_is_the_library_cell_without_its_keepers():
    check(ROOT / "cells", ROOT / "variants")
    variant = celltable.load(celltable.VARIANTS)[VARIANT]
    assert variant.base == BASE and variant.without == ("MKA1", "MKA2", "MKX")
    assert variant.script == (ROOT / "cells" / f"{BASE}_layout.py").resolve()


I4P = "MI4P Q x VDD VDD sg13_hv_pmos w=1.80u l=0.45u ng=1\n"
BROKEN = {
    "I1 resized in the library cell": ("cells", "MI1N b1 a1 VSS VSS sg13_hv_nmos w=0.80u",
                                       "MI1N b1 a1 VSS VSS sg13_hv_nmos w=0.40u", "MI1N differs in width_um"),
    "I1 resized in the variant": ("variants", "MI1N b1 a1 VSS VSS sg13_hv_nmos w=0.80u",
                                  "MI1N b1 a1 VSS VSS sg13_hv_nmos w=0.40u", "MI1N differs in width_um"),
    "P4 rewired": ("variants", "MP4 a2 clkb fb VSS", "MP4 a2 CLK fb VSS", "MP4 differs in gate"),
    "keeper left in the variant": ("variants", I4P, I4P + "MKX x fb VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1\n",
                                   "still holds MKX"),
    "keeper missing from the library cell": ("cells", "MKA2 a2 b2 VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1\n", "",
                                             "has no MKA2 to leave out"),
    "device only in the variant": ("variants", I4P, I4P + I4P.replace("MI4P", "MI4Q"), "MI4Q only in the variant"),
}


@pytest.mark.parametrize("side, old, new, message", BROKEN.values(), ids=BROKEN.keys())
def test_a_variant_that_parted_from_its_base_fails(tmp_path, side, old, new, message):
    cells, variants = tables(tmp_path)
    edit(cells / f"{BASE}.cdl" if side == "cells" else variants / f"{VARIANT}.cdl", old, new)
    with pytest.raises(celltable.CellTableError, match=message):
        check(cells, variants)


def test_without_needs_a_base(tmp_path):
    cells, variants = tables(tmp_path)
    edit(variants / "variants.toml", 'base = "ebhv_detff_cfi_1"\n', "")
    with pytest.raises(celltable.CellTableError, match="without needs the name of a base cell"):
        celltable.load(variants / "variants.toml")


def test_build_stops_on_a_variant_that_parted_from_its_base(tmp_path):
    cells, variants = tables(tmp_path)
    edit(cells / f"{BASE}.cdl", "MI3P fb x VDD VDD sg13_hv_pmos w=0.30u", "MI3P fb x VDD VDD sg13_hv_pmos w=1.80u")
    out = tmp_path / "build"
    with pytest.raises(celltable.CellTableError, match="MI3P differs in width_um"):
        build.build(out_dir=out, table=cells / "cells.toml", variants=variants / "variants.toml")
    assert not (out / "gds").exists() and not (out / "variants").exists()


def test_the_weak_high_case_is_the_variant_with_a_wide_i3_pmos():
    models = (RULES["device.nmos"], RULES["device.pmos"])
    case = {d.name: d for d in cdl.read(ROOT / "tests" / "cases" / "weakhigh" / f"{VARIANT}.cdl", models)[VARIANT].devices}
    variant = {d.name: d for d in cdl.read(ROOT / "variants" / f"{VARIANT}.cdl", models)[VARIANT].devices}
    assert set(case) == set(variant)
    fields = ("drain", "gate", "source", "bulk", "model", "width_um", "length_um")
    differ = {name: [f for f in fields if getattr(case[name], f) != getattr(variant[name], f)] for name in case}
    assert {name: found for name, found in differ.items() if found} == {"MI3P": ["width_um"]}
    assert case["MI3P"].width_um == 1.8 and variant["MI3P"].width_um == 0.3
