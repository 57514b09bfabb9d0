# klayout.db drawing of ebhv_detff_cfi_1, 13 gate columns with the two transmission gates in the middle.

from ebhvdetgen.fallback import DrawError

# PLACEMENT (NMOS, PMOS) under each gate column, and the net of every diffusion column
SLOTS = [
    ("MCKN", "MCKP"),
    ("MI1N", "MI1P0"),
    ("MP1", "MI1P1"),
    (None, None),
    ("MP2", None),
    ("MTG1N", "MTG1P"),
    ("MTG2N", "MTG2P"),
    ("MP4", None),
    ("MI3N", "MI3P"),
    ("MI2N", "MI2P0"),
    ("MP3", "MI2P1"),
    (None, None),
    ("MI4N", "MI4P"),
]
N_COLUMNS = ["clkb", "VSS", "b1", "x", "fb", "a1", "D", "a2", "fb", "VSS", "b2", "x", "VSS", "Q"]
P_COLUMNS = ["clkb", "VDD", "b1", "VDD", None, "a1", "D", "a2", "fb", "VDD", "b2", "VDD", "VDD", "Q"]
EDGES = (0, 13)                 # clkb and Q, contacted over the whole device height


def _check_placement(devices):
    placed = [name for pair in SLOTS for name in pair if name]
    if sorted(placed) != sorted(devices):
        raise DrawError(f"ebhv_detff_cfi_1: placement {sorted(placed)} differs from the netlist {sorted(devices)}")
    for k, pair in enumerate(SLOTS):
        for name, columns in zip(pair, (N_COLUMNS, P_COLUMNS)):
            if name and {devices[name].source, devices[name].drain} != {columns[k], columns[k + 1]}:
                raise DrawError(f"ebhv_detff_cfi_1: {name} does not join columns {k} and {k + 1}")


def draw(rules, cell, Drawer):
    devices = {d.name: d for d in cell.subckt(rules).devices}
    _check_placement(devices)
    d = Drawer(rules, cell.name, gates=len(SLOTS))
    d.frame()

    # HEIGHTS
    wire = rules.rule("M1_a")
    space = rules.rule("M1_b")
    contact = rules.rule("Cnt_a") / 2
    pad = contact + rules.rule("M1_c1")
    reach = contact + rules.rule("Cnt_c")
    clear = rules["rail.width"] / 2 + rules.rule("M1_e")
    n_signal = rules["band.nmos_y1"] - reach
    p_signal = rules["band.pmos_y0"] + reach
    n_rail = clear + pad
    p_rail = rules["row.height"] - clear - pad
    u_low = clear + wire / 2
    u_lane = (n_rail + n_signal) / 2
    lane_a = n_signal + pad + space + wire / 2
    lane_c = p_signal - pad - space - wire / 2
    t1 = p_signal + pad + space + wire / 2
    t2 = t1 + wire + space
    if min(u_lane - n_rail, n_signal - u_lane) < pad + space + wire / 2 - 1e-9:
        raise DrawError(f"{cell.name}: no room for a Metal1 lane between the NMOS contacts")
    if min(lane_a - rules["band.nmos_y1"], rules["band.pmos_y0"] - lane_c) < contact + rules.rule("Cnt_e") - 1e-9:
        raise DrawError(f"{cell.name}: gate contacts too close to the diffusion for Cnt.e")

    # DEVICES
    spans = {}
    for k, pair in enumerate(SLOTS):
        for name, kind in zip(pair, "np"):
            if name:
                spans[kind, k] = d.diffusion(kind, k, k + 1, devices[name].width_um, align="gap")

    def column_span(kind, j):
        near = [spans[kind, k] for k in (j - 1, j) if (kind, k) in spans]
        return min(lo for lo, _ in near), max(hi for _, hi in near)

    # GATES
    cap = rules.rule("Gat_c")
    poly_pad = contact + rules.rule("Cnt_d")
    for k, (n_name, p_name) in enumerate(SLOTS):
        bottom = spans["n", k][0] - cap if n_name else None
        top = spans["p", k][1] + cap if p_name else None
        if n_name and p_name and devices[n_name].gate == devices[p_name].gate:
            d.gate(k, bottom, top)
        elif n_name and p_name:
            d.gate(k, bottom, lane_a + poly_pad)
            d.gate(k, lane_c - poly_pad, top)
        elif n_name:
            d.gate(k, bottom, lane_c + poly_pad)
    for first, last in ((1, 2), (4, 5), (6, 7), (9, 10)):      # a1, CLK, clkb, a2
        d.bridge(first, last, lane_c)
    for k in (0, 2, 4, 5, 6, 8, 10, 12):
        d.poly_contact(k, lane_a)
        d.side_pad(d.gate_x(k), lane_a)
    for k in (2, 6, 9):
        d.poly_contact(k, lane_c)
        d.side_pad(d.gate_x(k), lane_c)

    # DIFFUSION CONTACTS
    # Supplies are contacted next to their rails and signals next to the gap, so lanes run between them.
    ends = {}
    for j in range(len(N_COLUMNS)):
        for kind, net, rail, signal in (("n", N_COLUMNS[j], n_rail, n_signal), ("p", P_COLUMNS[j], p_rail, p_signal)):
            if net is None:
                continue
            x = d.column_x(j)
            if j in EDGES:
                k = j if (kind, j) in spans else j - 1
                name = SLOTS[k][0 if kind == "n" else 1]
                ends[kind, j] = d.diffusion_contacts(kind, j, devices[name].width_um, align="gap")
            elif net in ("VSS", "VDD"):
                low, high = d.column_contact(kind, j, rail, column_span(kind, j))
                d.to_rail(x, high if net == "VSS" else low, net, 2 * pad)
            else:
                ends[kind, j] = d.column_contact(kind, j, signal, column_span(kind, j))

    # N TO P (clkb, b1, a1, D, a2, fb, b2, Q)
    for j in (0, 2, 5, 6, 7, 8, 10, 13):
        d.vertical(d.column_x(j), ends["n", j][0], ends["p", j][1], 2 * pad)
    d.pin("D", d.column_x(6) - pad, ends["n", 6][0], d.column_x(6) + pad, ends["p", 6][1])
    d.pin("Q", d.column_x(13) - pad, ends["n", 13][0], d.column_x(13) + pad, ends["p", 13][1])

    # CLK: gate 0 to P1, P2 and TG2N under the NMOS contacts, then across the P2 bridge to TG1P
    g = d.gate_x
    d.vertical(g(0), u_lane - wire / 2, lane_a + wire / 2)
    d.pin_vertical("CLK", g(0), u_lane - wire / 2, lane_a + wire / 2)
    d.horizontal(u_lane, g(0), g(2), wire)
    d.vertical(g(2), u_lane - wire / 2, lane_a + wire / 2, wire)
    d.horizontal(lane_a, g(2), g(4), wire)
    d.vertical(g(4), u_lane - wire / 2, lane_a + wire / 2, wire)
    d.horizontal(u_lane, g(4), g(6), wire)
    d.vertical(g(6), u_lane - wire / 2, lane_a + wire / 2, wire)

    # CLKB: clock inverter over the PMOS contacts to TG1N, the TG2P bridge and P3
    d.vertical(d.column_x(0), ends["p", 0][1], t2 + wire / 2, 2 * pad)
    d.horizontal(t2, d.column_x(0), g(10), wire)
    for k, start in ((5, lane_a), (6, lane_c), (10, lane_a)):
        d.vertical(g(k), start - wire / 2, t2 + wire / 2, wire)

    # A1 AND A2
    d.horizontal(lane_c, g(2), d.column_x(5), wire)
    d.vertical(d.column_x(7), ends["p", 7][1], t1 + wire / 2, 2 * pad)
    d.horizontal(t1, d.column_x(7), g(9), wire)
    d.vertical(g(9), lane_c - wire / 2, t1 + wire / 2, wire)

    # X: P1 and P3 to the gates of I3 and I4 below the NMOS contacts
    d.vertical(d.column_x(3), u_low - wire / 2, n_signal, wire)
    d.horizontal(u_low, d.column_x(3), g(8), wire)
    d.vertical(g(8), u_low - wire / 2, lane_a + wire / 2, wire)
    d.horizontal(u_lane, g(8), g(12), wire)
    d.vertical(d.column_x(11), u_lane - wire / 2, n_signal, wire)
    d.vertical(g(12), u_lane - wire / 2, lane_a + wire / 2, wire)

    # FB: P2 to I3 and P4 on Metal2, because both lanes under the transmission gates are taken
    # The landing at P2 is widened to the Metal1 minimum area.
    half_length = rules.rule("M1_d") / (2 * pad) / 2
    d.metal(d.column_x(4) - half_length, n_signal - pad, d.column_x(4) + half_length, n_signal + pad)
    for j in (4, 8):
        d.via1(d.column_x(j), n_signal)
    d.horizontal2(n_signal, d.column_x(4), d.column_x(8))
    return d
