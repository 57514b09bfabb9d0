# klayout.db drawing of ebhv_tap_1: a P+ substrate tie in the NMOS band and an N+ NWell tie in the
# PMOS band, one site wide. The NWell reaches past the sides far enough to hold NW.e1 around the
# N+ tie on a lone tap; in a row it merges with the neighbours' NWell.

def draw(rules, cell, Drawer):
    d = Drawer(rules, cell.name, gates=0)
    d.width = rules["row.site_width"]
    x = d.width / 2
    tie = rules.rule("Cnt_a") + 2 * rules.rule("Cnt_c")
    side = rules.rule("NW_e1") - (d.width - tie) / 2
    d.frame(psd=False, nwell_side=side)

    # SUBSTRATE TIE
    y0, y1 = rules["band.nmos_y0"], rules["band.nmos_y1"]
    d.rect("Activ.drawing", x - tie / 2, y0, x + tie / 2, y1)
    grow = rules.rule("pSD_c1")
    d.rect("pSD.drawing", x - tie / 2 - grow, y0 - grow, x + tie / 2 + grow, y1 + grow)
    rows = d.contact_rows(y0 + rules.rule("Cnt_c"), y1 - rules.rule("Cnt_c"))
    for y in rows:
        d.contact(x, y)
    d.to_rail(x, rows[-1] + rules.rule("Cnt_a") / 2 + rules.rule("M1_c1"), "VSS", rules.rule("M1_a"))

    # NWELL TIE
    y0, y1 = rules["band.pmos_y0"], rules["band.pmos_y1"]
    d.rect("Activ.drawing", x - tie / 2, y0, x + tie / 2, y1)
    rows = d.contact_rows(y0 + rules.rule("Cnt_c"), y1 - rules.rule("Cnt_c"))
    for y in rows:
        d.contact(x, y)
    d.to_rail(x, rows[0] - rules.rule("Cnt_a") / 2 - rules.rule("M1_c1"), "VDD", rules.rule("M1_a"))
    return d
