# klayout.db drawing of ebhv_tie_1. Gate 0 is n1 for MN0 and MP0; gate 1 is split, MN1 below on HI
# and MP1 above on LO. HI leaves on column 1, LO on column 2.

def draw(rules, cell, Drawer):
    sizes = {d.name: d.width_um for d in cell.subckt(rules).devices}
    wn = max(sizes["MN0"], sizes["MN1"])
    wp = max(sizes["MP0"], sizes["MP1"])
    d = Drawer(rules, cell.name, gates=2)
    d.frame()
    tracks = rules.signal_tracks()
    low, high = tracks[2], tracks[6]

    # DEVICES
    d.diffusion("n", 0, 2, wn)
    d.diffusion("p", 0, 2, wp)
    n_bottom, _ = d.gate_span("n", wn)
    _, p_top = d.gate_span("p", wp)
    pad = rules.rule("Cnt_a") / 2 + rules.rule("Cnt_d")
    d.gate(0, n_bottom, p_top)
    d.gate(1, n_bottom, low + pad)
    d.gate(1, high - pad, p_top)

    # SUPPLIES
    span = d.diffusion_contacts("n", 1, wn)
    d.to_rail(d.column_x(1), span[1], "VSS")
    for j in (0, 2):
        span = d.diffusion_contacts("p", j, wp)
        d.to_rail(d.column_x(j), span[0], "VDD")

    # N1: MN0 drain to gate 0
    span = d.diffusion_contacts("n", 0, wn)
    d.poly_contact(0, low)
    d.vertical(d.column_x(0), span[0], low + d.wire / 2)
    d.horizontal(low, d.column_x(0), d.gate_x(0))
    d.pad(d.gate_x(0), low)

    # HI: PMOS column 1 down to MN1's gate
    span = d.diffusion_contacts("p", 1, wp)
    x = d.column_x(1)
    d.poly_contact(1, low)
    d.vertical(x, low - d.wire / 2, span[1])
    d.horizontal(low, x, d.gate_x(1))
    d.pad(d.gate_x(1), low)
    d.pin_vertical("HI", x, low - d.wire / 2, span[1])

    # LO: NMOS column 2 up to MP1's gate
    span = d.diffusion_contacts("n", 2, wn)
    x = d.column_x(2)
    d.poly_contact(1, high)
    d.vertical(x, span[0], high + d.wire / 2)
    d.horizontal(high, d.gate_x(1), x)
    d.pad(d.gate_x(1), high)
    d.pin_vertical("LO", x, span[0], high + d.wire / 2)
    return d
