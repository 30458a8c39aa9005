"""6T bitcell layout"""

import math

from .primitives import Drawing, Strip, bitline_half, device_sizes, poly_contact

DEVICES = ("PU1", "PD1", "PU2", "PD2", "PG1", "PG2")
PORTS = ("BL", "BLB", "WL", "VDD", "VSS")

# Strip order
NMOS = ("PG1", "PD1", "PD2", "PG2")
PMOS = ("PU1", "PU2")


def draw(sizes, rules, layers):
    """The drawing of one 6T cell and its area in um2, from device sizes in um."""
    drawing = Drawing("sram6t", rules, layers)
    width, length = device_sizes(sizes, DEVICES, rules)
    x = columns(drawing, width, length)
    y = rows(drawing, width, length, x)
    shapes(drawing, width, length, x, y)
    return drawing, x["width"] * y["height"] / 1e6


def strips(d, width, length, x, lower=0, upper=0):
    """The n strip, hanging from lower, and the p strip, standing on upper."""
    r = d.rules
    nmos = [(x["pg1"], x["pg1"] + length["PG1"], width["PG1"]), (x["pd1"], x["inner"], width["PD1"]),
            (x["outer"], x["outer"] + length["PD2"], width["PD2"]), (x["pg2"], x["pg2"] + length["PG2"], width["PG2"])]
    pmos = [(x["inner"] - length["PU1"], x["inner"], width["PU1"]), (x["outer"], x["outer"] + length["PU2"], width["PU2"])]
    return (Strip(d, lower, -1, x["bl"] - r.diff_enclose_licon, x["blb"] + r.licon_size + r.diff_enclose_licon, nmos),
            Strip(d, upper, +1, x["q_up"] - r.diff_enclose_licon, x["qb_up"] + r.licon_size + r.diff_enclose_licon, pmos))


def pad_extension(d):
    """How far a word-line li1 pad is widened outwards to meet li.6, as it reaches only li.5's enclosure above and below its licon."""
    r = d.rules
    height = r.licon_size + 2 * r.li_enclose_licon_one
    return max(0, d.snap_up(round(r.li_area * 1e6) // height + 1) - r.licon_size)


def columns(d, width, length):
    """Column places and the cell width, in nm from the left edge."""
    x = place(d, width, length)
    x = shift(d, x, margin(d, x))
    x["width"] = d.snap_up(right_edge(d, length, x))
    return x


def place(d, width, length):
    """Column places of the core, before it is shifted clear of the left edge."""
    r = d.rules
    licon, gate_space, li_space = r.licon_size, r.licon_gate_space, r.li_space
    contact = licon + gate_space
    beside = li_space + licon

    def junction(a, b):
        """Diffusion between two gates, with room for a step where their widths differ."""
        return r.diff_extension + (r.poly_diff_space if width[a] != width[b] else 0)

    # Place the left half of the n strip
    x = {"bl": 0}
    x["pg1"] = max(x["bl"] + contact, x["bl"] - r.diff_enclose_licon + r.diff_extension)
    x["q"] = x["pg1"] + length["PG1"] + gate_space
    x["pd1"] = max(x["q"] + contact, x["pg1"] + length["PG1"] + junction("PG1", "PD1"))
    x["inner"] = x["pd1"] + length["PD1"]

    # Place the QB contact clear of the Q strap
    x["qb_contact"] = x["q"] + beside
    qb_pad = max(x["qb_contact"] + licon + r.poly_enclose_licon, x["inner"])

    # Place the Q gate column, keeping each cross-couple pad clear of the other gate column
    step = max(gate_space, junction("PD2", "PG2") - contact)
    x["outer"] = max(x["inner"] + junction("PD1", "PD2"), x["inner"] + junction("PU1", "PU2"), x["inner"] + gate_space + contact,
                     qb_pad + r.poly_space, x["inner"] + r.poly_space + r.poly_enclose_licon + beside - length["PD2"] - step)
    x["supply"] = d.snap((x["inner"] + x["outer"] - licon) // 2)

    # Place the right half of the n strip
    x["qb"] = x["outer"] + length["PD2"] + step
    x["q_contact"] = x["qb"] - beside
    x["pg2"] = x["qb"] + contact
    x["blb"] = x["pg2"] + length["PG2"] + gate_space

    # Place the p strip ends, outside the n strip's Q and QB contacts when the pull-ups are longer
    x["q_up"] = min(x["inner"] - length["PU1"] - contact, x["q"])
    x["qb_up"] = max(x["outer"] + length["PU2"] + gate_space, x["qb"])

    # Place the word-line contacts clear of the straps
    x["wl1"] = min(x["q"] - beside, d.snap(x["pg1"] + (length["PG1"] - licon) // 2))
    x["wl2"] = max(x["qb"] + beside, d.snap_up(x["pg2"] + (length["PG2"] - licon) // 2))
    return x


def margin(d, x):
    """How far the core must move right to keep half of each spacing from the left edge."""
    r = d.rules
    licon, li_space, reach = r.licon_size, r.li_space, r.li_enclose_licon_one
    return max(d.half(r.diff_space) + r.diff_enclose_licon - x["bl"], d.half(li_space) + reach - x["bl"],
               d.half(r.m2_space) + bitline_half(r) - licon // 2 - x["bl"],
               d.half(r.poly_space) - min(x["wl1"] - r.poly_enclose_licon, x["pg1"]),
               d.half(r.npc_space) + r.npc_enclose_poly_licon - x["wl1"], d.half(li_space) + pad_extension(d) - x["wl1"],
               r.nwell_enclose_pdiff + r.diff_enclose_licon - x["q_up"])


def shift(d, x, origin):
    """The columns moved right by origin, on the grid."""
    return {name: d.snap_up(origin) + value for name, value in x.items()}


def right_edge(d, length, x):
    """The nearest the right edge may come to the core, before it is put on the grid."""
    r = d.rules
    licon, li_space, reach, extension = r.licon_size, r.li_space, r.li_enclose_licon_one, pad_extension(d)
    return max(x["blb"] + licon + r.diff_enclose_licon + d.half(r.diff_space), x["blb"] + licon + reach + d.half(li_space),
               x["blb"] + licon // 2 + bitline_half(r) + d.half(r.m2_space),
               max(x["wl2"] + licon + r.poly_enclose_licon, x["pg2"] + length["PG2"]) + d.half(r.poly_space),
               x["wl2"] + licon + r.npc_enclose_poly_licon + d.half(r.npc_space), x["wl2"] + licon + extension + d.half(li_space),
               x["qb_up"] + licon + r.diff_enclose_licon + r.nwell_enclose_pdiff)


def pad_gap(d, x):
    """Sideways gap between the poly of the Q pad on row A and the QB pad on row B, negative where they overlap."""
    r = d.rules
    q_left = min(x["q_contact"] - r.poly_enclose_licon, x["outer"])
    qb_right = max(x["qb_contact"] + r.licon_size + r.poly_enclose_licon, x["inner"])
    return q_left - qb_right


def clearance(d, space, apart):
    """How far two corners that lie apart sideways must rise apart to keep a spacing, measured corner to corner as both decks do."""
    if apart >= space:
        return 0
    return d.snap_up(math.ceil(math.sqrt(space ** 2 - max(apart, 0) ** 2)))


def rows(d, width, length, x):
    """Row places and the cell height, in nm from the bottom edge."""
    r = d.rules
    y = ground(d)
    y["lower_bottom"] = y["ptap_top"] + r.diff_space
    y["lower"] = y["lower_bottom"] + max(width[device] for device in NMOS)
    return upper_rows(d, width, length, x, y)


def ground(d):
    """Rows of the substrate tie under VSS along the bottom edge."""
    r = d.rules
    y = {"ptap": d.half(r.diff_space)}
    y["ptap_licon"] = y["ptap"] + r.diff_enclose_licon
    y["ptap_top"] = y["ptap_licon"] + r.licon_size + r.diff_enclose_licon
    y["vss_top"] = y["ptap_licon"] + r.licon_size + r.m1_enclose_mcon
    return y


def upper_rows(d, width, length, x, y):
    """The rows from the n strip's top edge up, and the cell height, added to y."""
    r = d.rules
    licon, li_space, reach = r.licon_size, r.li_space, r.li_enclose_licon_one
    lower, upper = strips(d, width, length, x)

    # Place the rows of poly contacts, Q and WL below and QB above, over the winged n contacts
    y["row_a"] = max(y["lower"] + r.poly_licon_diff_space,
                     *(y["lower"] + lower.cuts(junction)[-1][1] + li_space + reach for junction in (0, 2, 4)))
    y["row_b"] = y["row_a"] + licon + max(reach + li_space, 2 * reach + clearance(d, li_space, x["q_contact"] - x["qb_contact"] - licon),
                                          2 * r.poly_enclose_licon_one + clearance(d, r.poly_space, pad_gap(d, x)))

    # Place the p strip, with its VDD wings above the QB pad
    y["upper"] = max(y["row_b"] + licon + r.poly_licon_pdiff_space,
                     y["lower"] + r.nwell_space_ndiff + r.nwell_enclose_pdiff,
                     y["row_b"] + licon + reach + li_space - upper.cuts(1)[0][0])
    y["upper_top"] = y["upper"] + max(width[device] for device in PMOS)

    # Place the well tie under VDD
    y["ntap"] = max(y["upper_top"] + r.diff_space,
                    *(y["upper"] + upper.reach(junction)[1] + li_space - r.diff_enclose_licon for junction in (0, 2)))
    y["ntap_licon"] = y["ntap"] + r.diff_enclose_licon
    y["ntap_top"] = y["ntap_licon"] + licon + r.diff_enclose_licon
    y["height"] = d.snap_up(max(y["ntap_top"] + r.nwell_enclose_ntap, y["ntap_licon"] + licon + d.half(li_space)))

    # Place the nwell edge midway
    y["nwell"] = d.snap((y["lower"] + r.nwell_space_ndiff + y["upper"] - r.nwell_enclose_pdiff) // 2)
    return y


def shapes(d, width, length, x, y):
    """Draw the cell from its columns and rows."""
    r = d.rules

    # Draw the core over the substrate tie and strap its VSS down to it
    bitline_cuts = core(d, width, length, x, y)
    d.strap(d.tie(d.half(r.diff_space), x["width"] - d.half(r.diff_space), y["ptap"], y["ptap_top"], y["ptap_licon"]),
            y["ptap_licon"])
    d.box("li", x["supply"], y["ptap_licon"], x["supply"] + r.licon_size, bitline_cuts["supply"][-1][1])

    # Draw the met1 rows and the bitlines
    tracks = {"VSS": (0, y["vss_top"])} | word_rows(d, y)
    for name, (bottom, top) in tracks.items():
        d.label("met1", name, d.box("met1", 0, bottom, x["width"], top))
    bitlines(d, x, y, bitline_cuts, tracks, "VSS")

    # Draw implants, well and boundary
    implant = r.implant_enclose_diff
    d.box("psdm", 0, 0, x["width"], y["ptap_top"] + implant)
    d.box("nsdm", 0, y["lower_bottom"] - implant, x["width"], y["lower"] + implant)
    wells(d, x, y)


def core(d, width, length, x, y):
    """Draw the cross-coupled core, its word-line contacts and its well tie, and return the cuts of the bitline and supply contacts."""
    r = d.rules
    licon, reach, endcap = r.licon_size, r.li_enclose_licon_one, r.poly_endcap
    row_a, row_b = y["row_a"], y["row_b"]

    # Draw the strips and their licons
    lower, upper = strips(d, width, length, x, y["lower"], y["upper"])
    lower.draw()
    upper.draw()
    down = {name: lower.contact(junction, x[name]) for name, junction in (("bl", 0), ("q", 1), ("supply", 2), ("qb", 3), ("blb", 4))}
    up = {name: upper.contact(junction, x[name]) for name, junction in (("q_up", 0), ("supply", 1), ("qb_up", 2))}

    # Draw the poly contacts
    qb_bridge = (x["inner"] - min(length["PD1"], length["PU1"]), x["inner"])
    q_bridge = (x["outer"], x["outer"] + min(length["PD2"], length["PU2"]))
    wl1 = poly_contact(d, x["wl1"], row_a, (x["pg1"], x["pg1"] + length["PG1"]))
    wl2 = poly_contact(d, x["wl2"], row_a, (x["pg2"], x["pg2"] + length["PG2"]))
    q_pad = poly_contact(d, x["q_contact"], row_a, q_bridge)
    qb_pad = poly_contact(d, x["qb_contact"], row_b, qb_bridge)

    # Draw the gates and join the shared columns
    lower_end = {device: y["lower"] - width[device] - endcap for device in NMOS}
    upper_end = {device: y["upper"] + width[device] + endcap for device in PMOS}
    d.box("poly", x["pg1"], lower_end["PG1"], x["pg1"] + length["PG1"], row_a)
    d.box("poly", x["pg2"], lower_end["PG2"], x["pg2"] + length["PG2"], row_a)
    d.box("poly", x["pd1"], lower_end["PD1"], x["inner"], y["lower"] + endcap)
    d.box("poly", qb_bridge[0], y["lower"] + endcap, qb_bridge[1], y["upper"] - endcap)
    d.box("poly", x["inner"] - length["PU1"], y["upper"] - endcap, x["inner"], upper_end["PU1"])
    d.box("poly", x["outer"], lower_end["PD2"], x["outer"] + length["PD2"], y["lower"] + endcap)
    d.box("poly", q_bridge[0], y["lower"] + endcap, q_bridge[1], y["upper"] - endcap)
    d.box("poly", x["outer"], y["upper"] - endcap, x["outer"] + length["PU2"], upper_end["PU2"])

    # Cover the poly contacts with npc
    cut = r.npc_enclose_poly_licon
    d.box("npc", wl1[0] - cut, row_a - cut, wl2[2] + cut, qb_pad[3] + cut)

    # Wing the bitline and supply contacts, so that li.5 is met beside them
    lower_cuts = {name: lower.cuts(junction) for name, junction in (("bl", 0), ("supply", 2), ("blb", 4))}
    for name, cuts in lower_cuts.items():
        d.box("li", x[name] - reach, cuts[0][0] - reach, x[name] + licon + reach, cuts[-1][1])
    upper_cuts = upper.cuts(1)
    d.box("li", x["supply"] - reach, upper_cuts[0][0], x["supply"] + licon + reach, upper_cuts[-1][1] + reach)

    # Draw the well tie and the VDD strap
    ntap = (r.nwell_enclose_ntap, x["width"] - r.nwell_enclose_ntap)
    d.strap(d.tie(ntap[0], ntap[1], y["ntap"], y["ntap_top"], y["ntap_licon"]), y["ntap_licon"])
    d.box("li", x["supply"], upper_cuts[0][0], x["supply"] + licon, y["ntap_licon"] + licon)

    # Cross-couple Q through its straps and the track along row A
    d.box("li", x["q"], down["q"][0], x["q"] + licon, row_b + licon)
    d.box("li", x["q_up"], row_b, x["q"] + licon, row_b + licon)
    d.box("li", x["q_up"], row_b, x["q_up"] + licon, up["q_up"][1])
    q_track = d.box("li", x["q"], row_a, q_pad[2], row_a + licon)
    d.box("li", q_pad[0], q_pad[1] - reach, q_pad[2], q_pad[3] + reach)
    d.label("li", "Q", q_track, pin=False)

    # Cross-couple QB through its straps and the track along row B
    d.box("li", x["qb"], down["qb"][0], x["qb"] + licon, row_b + licon)
    qb_track = d.box("li", qb_pad[0], row_b, x["qb_up"] + licon, row_b + licon)
    d.box("li", x["qb_up"], row_b, x["qb_up"] + licon, up["qb_up"][1])
    d.box("li", qb_pad[0], qb_pad[1] - reach, qb_pad[2], qb_pad[3] + reach)
    d.label("li", "QB", qb_track, pin=False)

    # Pad the word-line contacts outwards for li.6 and drop them onto the WL row
    extension = pad_extension(d)
    d.box("li", wl1[0] - extension, wl1[1] - reach, wl1[2], wl1[3] + reach)
    d.box("li", wl2[0], wl2[1] - reach, wl2[2] + extension, wl2[3] + reach)
    for left, bottom in ((wl1[0], wl1[1]), (wl2[0], wl2[1])):
        d.box("mcon", left, bottom, left + r.mcon_size, bottom + r.mcon_size)
    return lower_cuts


def word_rows(d, y):
    """Bottom and top of the WL and VDD rows."""
    r = d.rules
    return {"WL": (y["row_a"] - r.m1_enclose_mcon, y["row_a"] + r.mcon_size + r.m1_enclose_mcon),
            "VDD": (y["ntap_licon"] - r.m1_enclose_mcon, y["height"])}


def bitlines(d, x, y, cuts, tracks, below):
    """Draw the met2 bitlines on a via over each end contact's top licon, between the met1 row named below and WL."""
    r = d.rules
    licon = r.licon_size
    floor, ceiling = tracks[below][1], tracks["WL"][0]
    pad_width, pad_height = d.via_pad()
    for name, column in (("BL", "bl"), ("BLB", "blb")):
        top_cut = cuts[column][-1]
        centre, middle = x[column] + licon // 2, (top_cut[0] + top_cut[1]) // 2
        if middle + pad_height // 2 + r.m1_space > ceiling or middle - pad_height // 2 - r.m1_space < floor:
            raise ValueError(f"{d.cell.name}: no room for the {name} via pad between the {below} and WL rows")
        via, mcon = r.via_size // 2, r.mcon_size // 2
        d.box("mcon", centre - mcon, middle - mcon, centre + mcon, middle + mcon)
        d.box("via", centre - via, middle - via, centre + via, middle + via)
        d.box("met1", centre - pad_width // 2, middle - pad_height // 2, centre + pad_width // 2, middle + pad_height // 2)
        d.label("met2", name, d.box("met2", centre - bitline_half(r), 0, centre + bitline_half(r), y["height"]))


def wells(d, x, y):
    """Draw the p strip's implant, the well tie's, the nwell and the boundary."""
    r = d.rules
    implant = r.implant_enclose_diff
    d.box("psdm", 0, y["upper"] - implant, x["width"], y["upper_top"] + implant)
    d.box("nsdm", 0, y["ntap"] - implant, x["width"], y["height"])
    d.box("nwell", 0, y["nwell"], x["width"], y["height"])
    d.box("boundary", 0, 0, x["width"], y["height"])
