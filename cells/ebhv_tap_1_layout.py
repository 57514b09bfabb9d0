# klayout.db drawing of ebhv_tap_1: a P+ substrate tie in the NMOS band and an N+ NWell tie in the
# PMOS band. The tap is two sites wide because two one-site taps side by side break Act.b and
# pSD.b, and at two sites the row's usual NWell overhang already holds NW.e1 around the N+ tie.

def draw(rules, cell, Drawer):
    d = Drawer(rules, cell.name, gates=0)
    x = d.width / 2
    tie = rules.rule("Cnt_a") + 2 * rules.rule("Cnt_c")
    d.frame(psd=False)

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
