import importlib.util
import math
from pathlib import Path

import klayout.db as db

from . import template
from .rules import ROOT


class DrawError(Exception):
    pass


class Drawer:
    """Gate-column drawing on the ebhv template.

    Gate k sits at x = (k + 1) * gate pitch and diffusion column j at x = (j + 0.5) * gate pitch,
    so gates, pins and Metal2 tracks share one x grid.
    """

    def __init__(self, rules, name, gates, sites=None):
        self.rules = rules
        self.name = name
        self.gates = gates
        self.pitch = rules["device.gate_pitch"]
        if sites is None:
            self.width = round((gates + 1) * self.pitch, 6)
        elif gates == 0 and isinstance(sites, int) and sites > 0:
            self.width = template.width_um(rules, sites)
        else:
            raise DrawError(f"{name}: a width in sites is for a cell with no gate, and is a whole number")
        self.layout = template.new_layout()
        self.cell = self.layout.create_cell(name)
        self.wire = rules.m1_wire_width()
        self.pins = {}

    # GRID
    def gate_x(self, k):
        return round((k + 1) * self.pitch, 6)

    def column_x(self, j):
        return round((j + 0.5) * self.pitch, 6)

    def _shapes(self, name):
        return self.cell.shapes(template.layer(self.layout, self.rules, name))

    def rect(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self._shapes(name).insert(template.box(self.rules, self._snap(x0), self._snap(y0),
                                               self._snap(x1), self._snap(y1)))

    def _snap(self, um):
        grid = self.rules["db_unit"]
        return round(round(um / grid) * grid, 6)

    # FRAME
    def frame(self, psd=True, nwell_side=None):
        template.draw_template(self.cell, self.layout, self.rules, self.width, psd=psd, nwell_side=nwell_side)

    # DEVICES
    def band(self, kind, width, align="rail"):
        """Height of a device: against its rail, or with align="gap" against the gap between the bands."""
        r = self.rules
        if align not in ("rail", "gap"):
            raise DrawError(f"{self.name}: align must be rail or gap, not {align!r}")
        if kind == "n":
            if align == "gap":
                return round(r["band.nmos_y1"] - width, 6), r["band.nmos_y1"]
            return r["band.nmos_y0"], round(r["band.nmos_y0"] + width, 6)
        if align == "gap":
            return r["band.pmos_y0"], round(r["band.pmos_y0"] + width, 6)
        return round(r["band.pmos_y1"] - width, 6), r["band.pmos_y1"]

    def diffusion(self, kind, first, last, width, align="rail"):
        """Active from diffusion column first to column last, with contact room at both ends."""
        r = self.rules
        lo, hi = self.band(kind, width, align)
        band = (r["band.nmos_y0"], r["band.nmos_y1"]) if kind == "n" else (r["band.pmos_y0"], r["band.pmos_y1"])
        if width < r["device.min_width"] - 1e-9 or lo < band[0] - 1e-9 or hi > band[1] + 1e-9:
            raise DrawError(f"{self.name}: {kind}-diffusion width {width} does not fit its band")
        reach = r.rule("Cnt_a") / 2 + r.rule("Cnt_c")
        self.rect("Activ.drawing", self.column_x(first) - reach, lo, self.column_x(last) + reach, hi)
        return lo, hi

    def gate(self, k, y0, y1):
        half = self.rules["device.gate_length"] / 2
        x = self.gate_x(k)
        self.rect("GatPoly.drawing", x - half, y0, x + half, y1)

    def gate_span(self, kind, width, align="rail"):
        lo, hi = self.band(kind, width, align)
        cap = self.rules.rule("Gat_c")
        return lo - cap, hi + cap

    # CONTACTS
    def contact_rows(self, y0, y1):
        """Centres of as many contacts as fit between y0 and y1 (contact edges)."""
        r = self.rules
        size, space = r.rule("Cnt_a"), r.rule("Cnt_b")
        count = int(math.floor((y1 - y0 + space) / (size + space) + 1e-9))
        if count < 1:
            raise DrawError(f"{self.name}: no room for a contact between y {y0} and {y1}")
        used = count * size + (count - 1) * space
        start = y0 + (y1 - y0 - used) / 2 + size / 2
        return [self._snap(start + i * (size + space)) for i in range(count)]

    def contact(self, x, y):
        half = self.rules.rule("Cnt_a") / 2
        self.rect("Cont.drawing", x - half, y - half, x + half, y + half)

    def diffusion_contacts(self, kind, j, width, align="rail"):
        """A contact column on diffusion column j, clear of the rails' M1.e spacing. Returns the Metal1 span."""
        r = self.rules
        lo, hi = self.band(kind, width, align)
        clear = r["rail.width"] / 2 + r.rule("M1_e") + r.rule("M1_c1")
        y0 = max(lo + r.rule("Cnt_c"), clear)
        y1 = min(hi - r.rule("Cnt_c"), r["row.height"] - clear)
        x = self.column_x(j)
        rows = self.contact_rows(y0, y1)
        for y in rows:
            self.contact(x, y)
        half = r.rule("Cnt_a") / 2 + r.rule("M1_c1")
        return rows[0] - half, rows[-1] + half

    def poly_contact(self, k, y):
        """Contact on the gate poly of gate k, with a poly pad wide enough for Cnt.d."""
        r = self.rules
        x = self.gate_x(k)
        pad = r.rule("Cnt_a") / 2 + r.rule("Cnt_d")
        half = max(pad, r["device.gate_length"] / 2)
        self.rect("GatPoly.drawing", x - half, y - pad, x + half, y + pad)
        self.contact(x, y)

    def column_contact(self, kind, j, y, span):
        """One contact at height y on diffusion column j, with Activ along the column to the device span.

        A lone contact leaves the rest of the column free for wires, so the device keeps its height and
        only the column reaches out to the contact. Returns the Metal1 pad span."""
        r = self.rules
        band = (r["band.nmos_y0"], r["band.nmos_y1"]) if kind == "n" else (r["band.pmos_y0"], r["band.pmos_y1"])
        half = r.rule("Cnt_a") / 2
        reach = half + r.rule("Cnt_c")
        if y - reach < band[0] - 1e-9 or y + reach > band[1] + 1e-9:
            raise DrawError(f"{self.name}: contact at y {y} on column {j} leaves the {kind}-band")
        x = self.column_x(j)
        self.rect("Activ.drawing", x - reach, min(y - reach, span[0]), x + reach, max(y + reach, span[1]))
        self.contact(x, y)
        pad = half + r.rule("M1_c1")
        self.pad(x, y)
        return round(y - pad, 6), round(y + pad, 6)

    # POLY
    def poly(self, x0, y0, x1, y1):
        self.rect("GatPoly.drawing", x0, y0, x1, y1)

    def bridge(self, first, last, y):
        """Poly from gate first to gate last outside the bands, as tall as a contact pad."""
        pad = self.rules.rule("Cnt_a") / 2 + self.rules.rule("Cnt_d")
        half = self.rules["device.gate_length"] / 2
        self.poly(self.gate_x(first) - half, y - pad, self.gate_x(last) + half, y + pad)

    # METAL1
    def metal(self, x0, y0, x1, y1):
        self.rect("Metal1.drawing", x0, y0, x1, y1)

    def vertical(self, x, y0, y1, width=None):
        half = (width or self.wire) / 2
        self.metal(x - half, y0, x + half, y1)

    def horizontal(self, y, x0, x1, width=None):
        half = (width or self.wire) / 2
        self.metal(x0, y - half, x1, y + half)

    def pad(self, x, y):
        """Metal1 over a lone contact, with the endcap enclosure on every side."""
        half = self.rules.rule("Cnt_a") / 2 + self.rules.rule("M1_c1")
        self.metal(x - half, y - half, x + half, y + half)

    def side_pad(self, x, y):
        """Metal1 over a lone contact with the endcaps left and right, no taller than the contact."""
        half = self.rules.rule("Cnt_a") / 2
        end = half + self.rules.rule("M1_c1")
        self.metal(x - end, y - half, x + end, y + half)

    def to_rail(self, x, y, net, width=None):
        rail = 0.0 if net == "VSS" else self.rules["row.height"]
        self.vertical(x, rail, y, width)

    def pin(self, net, x0, y0, x1, y1):
        self.rect("Metal1.pin", x0, y0, x1, y1)
        self.pins[net] = ((x0 + x1) / 2, (y0 + y1) / 2)

    def pin_vertical(self, net, x, y0, y1):
        half = self.wire / 2
        self.pin(net, x - half, y0, x + half, y1)

    # METAL2
    def via1(self, x, y, along="x"):
        """Via1 with its Metal1 and Metal2 landings, the endcap enclosures lying along x or along y."""
        r = self.rules
        if along not in ("x", "y"):
            raise DrawError(f"{self.name}: a Via1 landing lies along x or y, not {along!r}")
        half = r.rule("V1_a") / 2
        self.rect("Via1.drawing", x - half, y - half, x + half, y + half)
        end, side = half + r.rule("V1_c1"), half + r.rule("V1_c")
        end2, side2 = half + r.rule("M2_c1"), max(half, r.rule("M2_a") / 2)
        if along == "y":
            end, side, end2, side2 = side, end, side2, end2
        self.metal(x - end, y - side, x + end, y + side)
        self.metal2(x - end2, y - side2, x + end2, y + side2)

    def metal2(self, x0, y0, x1, y1):
        self.rect("Metal2.drawing", x0, y0, x1, y1)

    def horizontal2(self, y, x0, x1):
        """Metal2 from the via at x0 to the via at x1, covering both with the endcap enclosure."""
        r = self.rules
        end = r.rule("V1_a") / 2 + r.rule("M2_c1")
        half = r.rule("M2_a") / 2
        x0, x1 = sorted((x0, x1))
        self.metal2(x0 - end, y - half, x1 + end, y + half)

    # OUTPUT
    def finish(self, path):
        for net, (x, y) in self.pins.items():
            template.label(self.cell, self.layout, self.rules, net, self._snap(x), self._snap(y))
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial.gds")
        self.layout.write(str(partial))
        partial.replace(path)
        return path


def script_path(cell_name, cells_dir=None):
    return Path(cells_dir or ROOT / "cells") / f"{cell_name}_layout.py"


def draw(cell, rules, out_gds, cells_dir=None):
    """Run cells/CELL_layout.py, whose draw(rules, cell, Drawer) returns a Drawer."""
    script = cell.script or script_path(cell.name, cells_dir)
    if not script.is_file():
        raise DrawError(f"{script}: fallback script not found for {cell.name}")
    spec = importlib.util.spec_from_file_location(f"ebhv_layout_{cell.name}", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "draw"):
        raise DrawError(f"{script}: has no draw(rules, cell, Drawer)")
    drawer = module.draw(rules, cell, Drawer)
    if not isinstance(drawer, Drawer):
        raise DrawError(f"{script}: draw() did not return a Drawer")
    missing = [p for p in cell.inputs + cell.outputs if p not in drawer.pins]
    if missing:
        raise DrawError(f"{script}: no pin drawn for {', '.join(missing)}")
    return drawer.finish(out_gds)


def widths(subckt):
    return {device.name: device.width_um for device in subckt.devices}
