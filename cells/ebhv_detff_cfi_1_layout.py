# klayout.db drawing of ebhv_detff_cfi_1, 15 gate columns with the two transmission gates in the middle.
# The same script draws the study variant without keepers (ebhv_detff_cfi_bare_1): a keeper missing from the
# netlist leaves its gate column, its diffusion and its wiring out, and nothing else moves.

from ebhvdetgen.fallback import DrawError

# PLACEMENT (NMOS, PMOS) under each gate column, and the net of every diffusion column
SLOTS = [
    ("MCKN", "MCKP"),
    ("MI1N", "MI1P0"),
    ("MP1", "MI1P1"),
    (None, "MKA1"),
    ("MP2", None),
    ("MTG1N", "MTG1P"),
    ("MTG2N", "MTG2P"),
    ("MP4", None),
    (None, "MKA2"),
    ("MI2N", "MI2P0"),
    ("MP3", "MI2P1"),
    (None, "MKX"),
    (None, None),
    ("MI3N", "MI3P"),
    ("MI4N", "MI4P"),
]
N_COLUMNS = ["clkb", "VSS", "b1", "x", "fb", "a1", "D", "a2", "fb", "VSS", "b2", "x", None, "fb", "VSS", "Q"]
P_COLUMNS = ["clkb", "VDD", "b1", "VDD", "a1", "a1", "D", "a2", "a2", "VDD", "b2", "VDD", "x", "fb", "VDD", "Q"]
EDGES = (0, 15)                 # clkb and Q, contacted over the whole device height
KEEPERS = ("MKA1", "MKA2", "MKX")
# A keeper's drain column on a1 or a2 has no contact: its diffusion runs on under the next gate column,
# which has no PMOS, to the transmission gate's contacted column.
JOINED = {"MKA1": (4, 5), "MKA2": (7, 8)}
UNCONTACTED = {("p", 4), ("p", 8)}


def _check_placement(name, devices):
    placed = {d for pair in SLOTS for d in pair if d}
    if not placed - set(KEEPERS) <= set(devices) <= placed:
        raise DrawError(f"{name}: placement {sorted(placed)} differs from the netlist {sorted(devices)}")
    for k, pair in enumerate(SLOTS):
        for dev, columns in zip(pair, (N_COLUMNS, P_COLUMNS)):
            if dev in devices and {devices[dev].source, devices[dev].drain} != {columns[k], columns[k + 1]}:
                raise DrawError(f"{name}: {dev} does not join columns {k} and {k + 1}")


def draw(rules, cell, Drawer):
    devices = {d.name: d for d in cell.subckt(rules).devices}
    _check_placement(cell.name, devices)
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
    keeper_top = rules["band.pmos_y0"] + rules["device.min_width"]
    if t1 - contact - keeper_top < rules.rule("Cnt_e") - 1e-9:
        raise DrawError(f"{cell.name}: a keeper's gate contact on t1 is too close to its diffusion for Cnt.e")

    # DEVICES
    spans = {}
    for k, pair in enumerate(SLOTS):
        for name, kind in zip(pair, "np"):
            if name in devices:
                spans[kind, k] = d.diffusion(kind, k, k + 1, devices[name].width_um, align="gap")
    for name, (first, last) in JOINED.items():
        if name in devices:
            d.diffusion("p", first, last, devices[name].width_um, align="gap")

    def column_span(kind, j):
        near = [spans[kind, k] for k in (j - 1, j) if (kind, k) in spans]
        return min(lo for lo, _ in near), max(hi for _, hi in near)

    # GATES
    # A keeper's gate has no NMOS below it and is contacted on t1, just above its own short diffusion.
    cap = rules.rule("Gat_c")
    poly_pad = contact + rules.rule("Cnt_d")
    for k, (n_name, p_name) in enumerate(SLOTS):
        n_name = n_name if n_name in devices else None
        p_name = p_name if p_name in devices else None
        bottom = spans["n", k][0] - cap if n_name else None
        top = spans["p", k][1] + cap if p_name else None
        if n_name and p_name and devices[n_name].gate == devices[p_name].gate:
            d.gate(k, bottom, top)
        elif n_name and p_name:
            d.gate(k, bottom, lane_a + poly_pad)
            d.gate(k, lane_c - poly_pad, top)
        elif n_name:
            d.gate(k, bottom, lane_c + poly_pad)
        elif p_name:
            d.gate(k, spans["p", k][0] - cap, max(top, t1 + poly_pad))
            d.poly_contact(k, t1)
            d.side_pad(d.gate_x(k), t1)
    for first, last in ((1, 2), (4, 5), (6, 7), (9, 10)):      # a1, CLK, clkb, a2
        d.bridge(first, last, lane_c)
    for k in (0, 2, 4, 5, 6, 10, 13, 14):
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
            if net is None or (kind, j) in UNCONTACTED or not any((kind, k) in spans for k in (j - 1, j)):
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

    # N TO P (clkb, b1, a1, D, a2, b2, fb, Q)
    for j in (0, 2, 5, 6, 7, 10, 13, 15):
        d.vertical(d.column_x(j), ends["n", j][0], ends["p", j][1], 2 * pad)
    d.pin("D", d.column_x(6) - pad, ends["n", 6][0], d.column_x(6) + pad, ends["p", 6][1])
    d.pin("Q", d.column_x(15) - pad, ends["n", 15][0], d.column_x(15) + pad, ends["p", 15][1])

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

    # A1 AND A2: each TG column to the bridge of the data inverter's two gates
    d.horizontal(lane_c, g(2), d.column_x(5), wire)
    d.horizontal(lane_c, d.column_x(7), g(9), wire)

    # X: P1 and P3 to the gates of I3 and I4, under the NMOS contacts
    d.vertical(d.column_x(3), u_low - wire / 2, n_signal, wire)
    d.horizontal(u_low, d.column_x(3), g(8), wire)
    d.vertical(g(8), u_low - wire / 2, u_lane + wire / 2, wire)
    d.horizontal(u_lane, g(8), g(14), wire)
    d.vertical(d.column_x(11), u_lane - wire / 2, n_signal, wire)
    for k in (13, 14):
        d.vertical(g(k), u_lane - wire / 2, lane_a + wire / 2, wire)

    # FB: P2, P4 and I3 on Metal2, because the lanes under the transmission gates are taken
    # The landings at P2 and P4, which carry no other Metal1, are widened to the Metal1 minimum area.
    half_length = rules.rule("M1_d") / (2 * pad) / 2
    for j in (4, 8):
        d.metal(d.column_x(j) - half_length, n_signal - pad, d.column_x(j) + half_length, n_signal + pad)
    for j in (4, 8, 13):
        d.via1(d.column_x(j), n_signal)
    d.horizontal2(n_signal, d.column_x(4), d.column_x(13))

    # KEEPERS: each gate on t1 from the output it is gated by, and KX's drain up from x
    if "MKA1" in devices:
        d.vertical(d.column_x(2), p_signal, t1 + wire / 2, 2 * pad)
        d.horizontal(t1, d.column_x(2), g(3), wire)
    if "MKA2" in devices:
        d.vertical(d.column_x(10), p_signal, t1 + wire / 2, 2 * pad)
        d.horizontal(t1, g(8), d.column_x(10), wire)
    if "MKX" in devices:
        d.vertical(d.column_x(13), p_signal, t1 + wire / 2, 2 * pad)
        d.horizontal(t1, g(11), d.column_x(13), wire)
        d.vertical(d.column_x(12), u_lane - wire / 2, ends["p", 12][1], wire)
    return d
