"""P10T bitcell layout"""

from .primitives import (Drawing, Strip, bitline_half, contact_gate_space, device_sizes, lone_reach, overhang, poly_contact,
                         strip_height, track_width)

DEVICES = ("PM3", "PM1", "MN3", "MN2", "PM2", "MN5", "MN4", "PM4", "MN6", "MN1")
PORTS = ("BL", "RBL", "WL", "WLB", "WLPU", "WLPD", "RWL", "VDD", "VSS")

# Strip order and gate columns
PULL_UP = ("PM4", "PM1", "PM3", "PM2")
PULL_DOWN = ("MN4", "MN3", "MN2", "MN5")
READ = ("MN1", "MN6")
GATE = {"PM4": "word_gate", "MN4": "word_gate", "PM1": "qb_gate", "MN3": "qb_gate", "MN1": "qb_gate",
        "PM3": "assist_gate", "MN2": "assist_gate", "PM2": "q_gate", "MN5": "q_gate", "MN6": "read_gate"}


def gates(x, width, length, devices):
    """The (left, right, width) of each device's gate in a strip."""
    return [(x[GATE[device]], x[GATE[device]] + length[device], width[device]) for device in devices]


def draw(sizes, rules, layers):
    """The drawing of one P10T cell and its area in um2, from device sizes in um."""
    drawing = Drawing("p10t", rules, layers)
    width, length = device_sizes(sizes, DEVICES, rules)
    x = columns(drawing, width, length)
    y = rows(drawing, width, length, x)
    shapes(drawing, width, length, x, y)
    return drawing, x["width"] * y["height"] / 1e6


def columns(d, width, length):
    """Column places and the cell width, in nm from the left edge."""
    r = d.rules
    licon, li_space, enclose = r.licon_size, r.li_space, r.poly_enclose_licon
    gate_space = contact_gate_space(r, min(width.values()))
    column = {name: max(length[device] for device in GATE if GATE[device] == name) for name in set(GATE.values())}

    def junction(*pairs):
        """Diffusion between two gates, with room for a step where their widths differ."""
        return max(r.diff_extension + (r.poly_diff_space if width[a] != width[b] else 0) for a, b in pairs)

    # Place the shared columns
    x = {"bl": r.diff_enclose_licon}
    x["word_gate"] = max(x["bl"] + licon + gate_space, r.diff_extension)
    x["q"] = x["word_gate"] + column["word_gate"] + gate_space
    x["qb_gate"] = max(x["q"] + licon + gate_space, x["word_gate"] + column["word_gate"] + junction(("PM4", "PM1"), ("MN4", "MN3")))
    qb_right = x["qb_gate"] + column["qb_gate"]
    x["qb_contact"] = max(d.snap(x["qb_gate"] + (column["qb_gate"] - licon) // 2), x["q"] + licon + li_space)
    x["assist_gate"] = max(x["qb_contact"] + licon + enclose + r.poly_space, qb_right + junction(("PM1", "PM3"), ("MN3", "MN2")))
    assist_right = x["assist_gate"] + column["assist_gate"]
    x["assist_contact"] = max(qb_right + r.poly_space + enclose, x["assist_gate"] - licon - enclose, x["q"] + licon + li_space)
    x["assist_pad"] = max(x["assist_contact"] + licon + enclose, assist_right)
    side, rail_side = overhang(r, licon, r.li_enclose_mcon), overhang(r, r.li_width, r.li_enclose_mcon)
    x["supply"] = max(assist_right + gate_space, x["assist_contact"] + licon + 2 * side + li_space)
    x["q_gate"] = max(x["supply"] + licon + gate_space, assist_right + junction(("PM3", "PM2"), ("MN2", "MN5")))
    x["q_contact"] = max(assist_right + r.poly_space + enclose, x["q_gate"] - licon - enclose)
    x["qb"] = max(x["q_gate"] + column["q_gate"] + gate_space, x["q_contact"] + licon + li_space)
    x["strip_right"] = max(x["qb"] + licon + r.diff_enclose_licon, x["q_gate"] + column["q_gate"] + r.diff_extension)
    x["word_contact"] = d.snap(x["word_gate"] + (column["word_gate"] - licon) // 2)

    # Place the read stack
    x["read_left"] = x["q"] - r.diff_enclose_licon
    x["read_gate"] = max(qb_right + junction(("MN1", "MN6")), x["assist_pad"] + r.poly_space,
                         qb_right + r.poly_space + enclose + li_space + licon - column["read_gate"] - gate_space)
    x["rbl"] = x["read_gate"] + column["read_gate"] + gate_space
    x["read_right"] = max(x["rbl"] + licon + r.diff_enclose_licon, x["read_gate"] + column["read_gate"] + r.diff_extension)
    x["rwl_contact"] = x["rbl"] - li_space - licon - 2 * side
    x["vss_strap"] = x["rbl"] + licon + side + li_space + rail_side

    # Shift for the mirrored neighbour
    bitline = bitline_half(r)
    origin = max(r.nwell_enclose_pdiff, d.half(r.diff_space), d.half(li_space) - x["bl"],
                 d.half(r.m2_space) + bitline - x["bl"] - licon // 2,
                 d.half(r.poly_space) + enclose - x["word_contact"], d.half(r.npc_space) + r.npc_enclose_poly_licon - x["word_contact"])
    x = {name: d.snap_up(origin) + value for name, value in x.items()}

    # Find the right edge
    right = max(x["strip_right"] + r.nwell_enclose_pdiff, x["read_right"] + d.half(r.diff_space),
                x["vss_strap"] + r.li_width + rail_side + d.half(li_space), x["vss_strap"] + r.mcon_size + d.half(r.mcon_space),
                x["rbl"] + licon // 2 + bitline + d.half(r.m2_space))

    # Place the supply straps between the bitlines
    if r.supply_straps:
        x["vss_column"] = x["bl"] + licon // 2 + 2 * bitline + r.m2_space
        x["vdd_column"] = x["vss_column"] + 2 * bitline + r.m2_space
        if x["vdd_column"] + 2 * bitline + r.m2_space > x["rbl"] + licon // 2:
            raise ValueError("p10t: no room for the supply straps between BL and RBL")

    # Place the well tie
    x["ntap"] = max(x["assist_contact"] + licon + r.poly_licon_diff_space, x["assist_pad"] + r.poly_tap_space)
    right = max(right, x["ntap"] + licon + 2 * r.tap_enclose_licon_one + r.nwell_enclose_ntap)
    x["width"] = d.snap_up(right)
    x["ntap_right"] = x["width"] - r.nwell_enclose_ntap
    return x


def rows(d, width, length, x):
    """Row places and the cell height, in nm from the bottom edge."""
    r = d.rules
    licon, li_space, reach = r.licon_size, r.li_space, r.li_enclose_licon_one
    track = track_width(r)
    pitch = track + r.m1_space
    pad = d.via_pad()[1]
    lone = lone_reach(d)

    # Place the substrate tie, VSS and RWL
    y = {"ptap": d.half(r.diff_space)}
    y["ptap_licon"] = y["ptap"] + r.diff_enclose_licon
    y["ptap_top"] = y["ptap_licon"] + licon + r.diff_enclose_licon
    y["vss_top"] = y["ptap_licon"] + (licon + r.mcon_size) // 2 + r.m1_enclose_mcon
    # Space RWL for the VSS rail that the mirrored neighbour doubles
    y["rwl"] = y["vss_top"] + (r.m1_wide_space if 2 * y["vss_top"] > r.m1_wide_width else r.m1_space)

    # Place the read stack
    lowest = max(d.half(r.poly_space) + r.poly_enclose_licon_one, d.half(li_space) + reach,
                 d.half(r.npc_space) + r.npc_enclose_poly_licon)
    tap_implant = y["ptap_top"] + r.implant_enclose_tap
    read_height = strip_height(r, [width[device] for device in READ])
    y["read_bottom"] = max(y["ptap_top"] + r.diff_space, lowest + licon + r.poly_licon_diff_space, tap_implant + r.implant_space_diff,
                           tap_implant + r.implant_space_gate + max(width[device] for device in READ) - read_height)
    y["read_top"] = y["read_bottom"] + read_height
    y["rwl_contact"] = y["read_bottom"] - r.poly_licon_diff_space - licon
    y["rbl_via"] = y["rwl"] + track + r.m1_space + pad // 2
    read = Strip(d, y["read_top"], -1, 0, 0, gates(x, width, length, READ))

    # Place the WL and WLPD contacts
    y["word_contact"] = max(y["read_top"] + r.poly_licon_diff_space, read.reach(0)[1] + li_space,
                            y["rbl_via"] + pad // 2 + r.m1_space + track // 2 - licon // 2)
    y["wl"] = y["word_contact"] + licon // 2 - track // 2
    y["wlpd"] = y["wl"] + pitch
    word_top = y["word_contact"] + licon

    # Place the pull-downs
    pull_down = Strip(d, 0, -1, 0, 0, gates(x, width, length, PULL_DOWN))
    end = overhang(r, licon, r.li_enclose_mcon_one)
    y["jog"] = max(read.reach(2)[1], y["rbl_via"] + licon // 2 + end) + li_space
    y["pull_down"] = max(word_top + r.poly_licon_diff_space + strip_height(r, [width[device] for device in PULL_DOWN]),
                         *(word_top + li_space - pull_down.reach(junction)[0] for junction in (0, 1)),
                         y["jog"] + r.li_width + li_space - pull_down.reach(4)[0])

    # Place the cross-couple contacts
    y["qb_contact"] = max(y["pull_down"] + r.poly_licon_diff_space, y["pull_down"] + pull_down.reach(3)[1] + li_space,
                          y["wlpd"] + (track + r.mcon_size) // 2 + r.li_enclose_mcon_one + li_space)
    y["q_contact"] = y["qb_contact"] + licon + reach + li_space

    # Place the pull-ups
    pull_up = Strip(d, 0, +1, 0, 0, gates(x, width, length, PULL_UP))
    y["pull_up"] = max(y["q_contact"] + licon + r.poly_licon_pdiff_space,
                       y["pull_down"] + r.nwell_space_ndiff + r.nwell_enclose_pdiff,
                       y["pull_down"] + r.implant_space_gate + implant_reach(r), y["pull_down"] + r.implant_space_diff + implant_reach(r),
                       y["q_contact"] + licon + reach + li_space - pull_up.reach(3)[0])
    y["pull_up_top"] = y["pull_up"] + strip_height(r, [width[device] for device in PULL_UP])
    y["pull_up_implant"] = max(y["pull_up_top"] + r.implant_enclose_diff,
                               y["pull_up"] + max(width[device] for device in PULL_UP) + r.implant_enclose_gate)

    # Place WLB, VDD and WLPU
    y["top_contact"] = max(y["pull_up_top"] + r.poly_licon_pdiff_space,
                           *(y["pull_up"] + pull_up.reach(junction)[1] + li_space + lone for junction in (0, 1)),
                           y["q_contact"] + licon + li_space + r.li_enclose_mcon_one - r.m1_enclose_mcon + 2 * pitch + track // 2 - licon // 2,
                           y["pull_up"] + pull_up.reach(3)[0] - r.m1_enclose_mcon + pitch + track // 2 - licon // 2)
    y["wlb"] = y["top_contact"] + licon // 2 - track // 2
    y["vdd"] = y["wlb"] - pitch
    y["wlpu"] = y["vdd"] - pitch

    # Place the BL via
    y["bl_via"] = d.snap((y["wlpd"] + track + y["wlpu"]) // 2)
    if y["wlpu"] - y["wlpd"] - track < 2 * r.m1_space + pad:
        raise ValueError("p10t: no room for the BL via between the WLPD and WLPU tracks")

    # Place the well tie
    y["ntap"] = max(y["pull_up_top"] + r.diff_space, y["pull_up"] + pull_up.reach(4)[1] + li_space - r.diff_enclose_licon,
                    y["pull_up_implant"] + r.implant_space_tap)
    y["ntap_licon"] = y["ntap"] + r.diff_enclose_licon
    y["ntap_top"] = y["ntap_licon"] + licon + r.diff_enclose_licon

    # Find the top edge
    top = max(y["ntap_top"] + r.nwell_enclose_ntap, y["ntap_licon"] + licon + d.half(li_space),
              y["wlb"] + track + d.half(r.m1_space), y["top_contact"] + licon + lone + d.half(li_space),
              y["top_contact"] + licon + r.poly_enclose_licon_one + d.half(r.poly_space),
              y["top_contact"] + licon + r.npc_enclose_poly_licon + d.half(r.npc_space))
    y["height"] = d.snap_up(top)

    # Place the nwell edge midway
    y["nwell"] = d.snap((y["pull_down"] + r.nwell_space_ndiff + y["pull_up"] - r.nwell_enclose_pdiff) // 2)
    return y


def implant_reach(rules):
    """Reach of the pull-ups' implant below their strip, past the diffusion and the gates."""
    return max(rules.implant_enclose_diff, rules.implant_enclose_gate)


def shapes(d, width, length, x, y):
    """Draw the cell from its columns and rows."""
    r = d.rules
    licon, reach, track, endcap = r.licon_size, r.li_enclose_licon_one, track_width(r), r.poly_endcap

    # Draw the strips and contacts
    strip_left = x["bl"] - r.diff_enclose_licon
    pull_up = Strip(d, y["pull_up"], +1, strip_left, x["strip_right"], gates(x, width, length, PULL_UP))
    pull_down = Strip(d, y["pull_down"], -1, strip_left, x["strip_right"], gates(x, width, length, PULL_DOWN))
    read = Strip(d, y["read_top"], -1, x["read_left"], x["read_right"], gates(x, width, length, READ))
    for strip in (pull_up, pull_down, read):
        strip.draw()
    junctions = {"bl": 0, "q": 1, "supply": 3, "qb": 4}
    up = {name: pull_up.contact(junction, x[name]) for name, junction in junctions.items()}
    down = {name: pull_down.contact(junction, x[name]) for name, junction in junctions.items()}
    read_vss = read.contact(0, x["q"])
    read_rbl = read.contact(2, x["rbl"])

    # Draw the poly contacts
    def lane(device):
        return x[GATE[device]], x[GATE[device]] + length[device]

    wlb = poly_contact(d, x["word_contact"], y["top_contact"], lane("PM4"))
    wlpu = poly_contact(d, x["assist_contact"], y["top_contact"], lane("PM3"))
    qb_pad = poly_contact(d, x["qb_contact"], y["qb_contact"], (x["qb_gate"], x["qb_gate"] + min(length["PM1"], length["MN3"])))
    q_pad = poly_contact(d, x["q_contact"], y["q_contact"], (x["q_gate"], x["q_gate"] + min(length["PM2"], length["MN5"])))
    wl = poly_contact(d, x["word_contact"], y["word_contact"], lane("MN4"))
    wlpd = poly_contact(d, x["assist_contact"], y["word_contact"], lane("MN2"))
    rwl = poly_contact(d, x["rwl_contact"], y["rwl_contact"], lane("MN6"))

    # Draw the gates
    def gate(device, bottom, top):
        d.box("poly", x[GATE[device]], bottom, x[GATE[device]] + length[device], top)

    def bridge(upper, lower, bottom, top):
        d.box("poly", x[GATE[upper]], bottom, x[GATE[upper]] + min(length[upper], length[lower]), top)

    up_top = {device: y["pull_up"] + width[device] + endcap for device in PULL_UP}
    down_bottom = {device: y["pull_down"] - width[device] - endcap for device in PULL_DOWN}
    gate("PM4", y["pull_up"] - endcap, wlb[1])
    gate("MN4", wl[3], y["pull_down"] + endcap)
    gate("PM1", y["pull_up"] - endcap, up_top["PM1"])
    bridge("PM1", "MN3", y["pull_down"] + endcap, y["pull_up"] - endcap)
    gate("MN3", down_bottom["MN3"], y["pull_down"] + endcap)
    bridge("MN3", "MN1", y["read_top"] + endcap, down_bottom["MN3"])
    gate("MN1", y["read_top"] - width["MN1"] - endcap, y["read_top"] + endcap)
    gate("PM3", y["pull_up"] - endcap, wlpu[1])
    gate("MN2", wlpd[3], y["pull_down"] + endcap)
    gate("PM2", y["pull_up"] - endcap, up_top["PM2"])
    bridge("PM2", "MN5", y["pull_down"] + endcap, y["pull_up"] - endcap)
    gate("MN5", down_bottom["MN5"], y["pull_down"] + endcap)
    gate("MN6", rwl[3], y["read_top"] + endcap)

    # Cover the poly contacts with npc
    cut = r.npc_enclose_poly_licon
    for left, right in ((wlb, wlpu), (qb_pad, q_pad), (wl, wlpd), (rwl, rwl)):
        d.box("npc", left[0] - cut, left[1] - cut, right[2] + cut, right[3] + cut)

    # Draw the substrate tie
    ptap = (d.half(r.diff_space), x["rwl_contact"] - r.poly_licon_pdiff_space)
    d.strap(d.tie(ptap[0], ptap[1], y["ptap"], y["ptap_top"], y["ptap_licon"]), y["ptap_licon"])

    # Draw the well tie
    cuts = d.tie(x["ntap"], x["ntap_right"], y["ntap"], y["ntap_top"], y["ntap_licon"])
    d.box("li", min(x["supply"], cuts[0][0] - reach), y["ntap_licon"], cuts[-1][1] + reach, y["ntap_licon"] + licon)

    # Join the strips
    for name in ("bl", "q", "qb"):
        d.box("li", x[name], down[name][0], x[name] + licon, up[name][1])

    # Cross-couple Q and QB
    q_track = d.box("li", x["q"], q_pad[1], q_pad[2], q_pad[3])
    qb_track = d.box("li", qb_pad[0], qb_pad[1], x["qb"] + licon, qb_pad[3])
    for pad in (q_pad, qb_pad):
        d.box("li", pad[0], pad[1] - reach, pad[2], pad[3] + reach)
    d.label("li", "Q", q_track, pin=False)
    d.label("li", "QB", qb_track, pin=False)

    # Draw the VDD strap
    d.box("li", x["supply"], up["supply"][0], x["supply"] + licon, y["ntap_licon"] + licon)

    # Route VSS round the read stack
    d.box("li", x["supply"], y["jog"], x["supply"] + licon, down["supply"][1])
    d.box("li", x["supply"], y["jog"], x["vss_strap"] + r.li_width, y["jog"] + r.li_width)
    d.box("li", x["vss_strap"], y["ptap_licon"], x["vss_strap"] + r.li_width, y["jog"] + r.li_width)
    d.box("li", x["q"], y["ptap_licon"], x["q"] + licon, read_vss[1])

    # Pad the WLB and WL contacts only for li.5 and li.6, as they sit under their own tracks
    lone = lone_reach(d)
    d.box("li", wlb[0], wlb[1] - lone, wlb[2], wlb[3] + lone)
    d.box("li", wl[0] - lone, wl[1], wl[2] + lone, wl[3])

    # Reach the other word-line tracks
    d.box("li", wlpu[0], y["wlpu"] + r.m1_enclose_mcon, wlpu[2], wlpu[3] + reach)
    d.box("li", wlpd[0], wlpd[1] - reach, wlpd[2], y["wlpd"] + r.m1_enclose_mcon + r.mcon_size)
    d.box("li", rwl[0], rwl[1] - reach, rwl[2], y["rwl"] + r.m1_enclose_mcon + r.mcon_size)
    rbl_mcon = y["rbl_via"] - r.mcon_size // 2
    d.box("li", x["rbl"], min(read_rbl[0], rbl_mcon), x["rbl"] + licon, max(read_rbl[1], rbl_mcon + r.mcon_size))

    # Draw the mcons
    middle = licon // 2
    places = [(x["vss_strap"] + r.li_width // 2, y["ptap_licon"] + middle, "y"), (x["rwl_contact"] + middle, y["rwl"] + track // 2, "y"),
              (x["word_contact"] + middle, y["word_contact"] + middle, "x"), (x["assist_contact"] + middle, y["wlpd"] + track // 2, "y"),
              (x["assist_contact"] + middle, y["wlpu"] + track // 2, "y"), (x["supply"] + middle, y["vdd"] + track // 2, "y"),
              (x["word_contact"] + middle, y["top_contact"] + middle, "y"), (x["rbl"] + middle, y["rbl_via"], "y"),
              (x["bl"] + middle, y["bl_via"], "y")]
    for centre_x, centre_y, along in places:
        d.mcon(centre_x, centre_y, along)

    # Draw the met1 rows
    rows = {"VSS": (0, y["vss_top"]), "RWL": (y["rwl"], y["rwl"] + track), "WL": (y["wl"], y["wl"] + track),
            "WLPD": (y["wlpd"], y["wlpd"] + track), "WLPU": (y["wlpu"], y["wlpu"] + track),
            "VDD": (y["vdd"], y["vdd"] + track), "WLB": (y["wlb"], y["wlb"] + track)}
    for name, (bottom, top) in rows.items():
        d.label("met1", name, d.box("met1", 0, bottom, x["width"], top))

    # Draw the met2 bitlines
    pad_width, pad_height = d.via_pad()
    for name, centre, middle in (("BL", x["bl"] + licon // 2, y["bl_via"]), ("RBL", x["rbl"] + licon // 2, y["rbl_via"])):
        via = r.via_size // 2
        d.box("via", centre - via, middle - via, centre + via, middle + via)
        d.box("met1", centre - pad_width // 2, middle - pad_height // 2, centre + pad_width // 2, middle + pad_height // 2)
        d.label("met2", name, d.box("met2", centre - bitline_half(r), 0, centre + bitline_half(r), y["height"]))

    # Strap VDD and VSS down the cell, so that the rails of an array's rows meet
    if r.supply_straps:
        via = r.via_size // 2

        # Keep the VSS via clear of its mirror in the row below
        vss_via = max(d.snap(y["vss_top"] // 2), d.half(r.via_space) + via)
        if vss_via + via + r.m1_enclose_via > y["vss_top"]:
            raise ValueError("p10t: no room for the VSS strap's via on the VSS rail")
        for column, middle in ((x["vss_column"], vss_via), (x["vdd_column"], y["vdd"] + track // 2)):
            d.box("via", column - via, middle - via, column + via, middle + via)
            d.box("met2", column - bitline_half(r), 0, column + bitline_half(r), y["height"])

    # Draw implants, well and boundary
    implant, tap = r.implant_enclose_diff, r.implant_enclose_tap
    d.box("psdm", 0, 0, ptap[1] + tap, y["ptap_top"] + tap)
    d.box("nsdm", 0, y["read_bottom"] - implant, x["width"], y["pull_down"] + implant)
    d.box("psdm", 0, y["pull_up"] - implant_reach(r), x["width"], y["pull_up_implant"])
    d.box("nsdm", x["ntap"] - tap, y["ntap"] - tap, x["width"], y["height"])
    d.box("nwell", 0, y["nwell"], x["width"], y["height"])
    d.box("boundary", 0, 0, x["width"], y["height"])
