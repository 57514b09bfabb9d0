# klayout.db drawing of ebhv_inv_1: one gate column, source on column 0, output on column 1.

def draw(rules, cell, Drawer):
    sizes = {d.name: d.width_um for d in cell.subckt(rules).devices}
    wn, wp = sizes["MN0"], sizes["MP0"]
    d = Drawer(rules, cell.name, gates=1)
    d.frame()

    # DEVICES
    d.diffusion("n", 0, 1, wn)
    d.diffusion("p", 0, 1, wp)
    bottom, _ = d.gate_span("n", wn)
    _, top = d.gate_span("p", wp)
    d.gate(0, bottom, top)

    # SUPPLIES
    n_source = d.diffusion_contacts("n", 0, wn)
    p_source = d.diffusion_contacts("p", 0, wp)
    d.to_rail(d.column_x(0), n_source[1], "VSS")
    d.to_rail(d.column_x(0), p_source[0], "VDD")

    # OUTPUT
    n_drain = d.diffusion_contacts("n", 1, wn)
    p_drain = d.diffusion_contacts("p", 1, wp)
    x = d.column_x(1)
    d.vertical(x, n_drain[0], p_drain[1])
    d.pin_vertical("Y", x, n_drain[0], p_drain[1])

    # INPUT
    y = rules.signal_tracks()[3]
    d.poly_contact(0, y)
    x = d.gate_x(0)
    reach = rules.signal_tracks()[4] - y
    d.vertical(x, y - reach, y + reach)
    d.pin_vertical("A", x, y - reach, y + reach)
    return d
