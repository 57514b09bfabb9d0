# Deliberate test bug: a build step that writes the 125 C tables of the typical corner into the
# -40 C Liberty, keeping the -40 C header. signoff must catch it in arcs at typ_3p30V_m40C.
import sys
from pathlib import Path

HOT = Path("build/lib/ebhv_typ_3p30V_125C.lib")
COLD = Path("build/lib/ebhv_typ_3p30V_m40C.lib")


def cells_start(text, path):
    position = text.find("\n  cell (")
    if position < 0:
        sys.exit(f"{path}: no cell group")
    return position


hot, cold = HOT.read_text(), COLD.read_text()
COLD.write_text(cold[:cells_start(cold, COLD)] + hot[cells_start(hot, HOT):])
