"""8T bitcell layout"""

from . import sram6t
from .primitives import Drawing, Strip, bitline_half, device_sizes, lone_reach, track_width
from .sram6t import NMOS, clearance

DEVICES = ("PU1", "PD1", "PU2", "PD2", "PG1", "PG2", "RPG", "RPD")
PORTS = ("BL", "BLB", "RBL", "WL", "RWL", "VDD", "VSS")

# Read strip order
READ = ("RPD", "RPG")


def draw(sizes, rules, layers):
    """The drawing of one 8T cell and its area in um2, from device sizes in um."""
    drawing = Drawing("sram8t", rules, layers)
    width, length = device_sizes(sizes, DEVICES, rules)
    x = columns(drawing, width, length)
    y = rows(drawing, width, length, x)
    shapes(drawing, width, length, x, y)
    return drawing, x["width"] * y["height"] / 1e6


def read_strip(d, width, length, x, base=0):
    """The read strip, standing on base: RPD on the QB column, then RPG."""
    gates = [(x["rpd"], x["inner"], width["RPD"]), (x["rpg"], x["rpg"] + length["RPG"], width["RPG"])]
    return Strip(d, base, +1, x["read_left"], x["read_right"], gates)


def tap_width(rules):
    """Width of the substrate tie: one licon with licon.5's enclosure at its sides, as licon.7's is taken above and below."""
    return rules.licon_size + 2 * rules.diff_enclose_licon


def columns(d, width, length):
    """Column places and the cell width, in nm from the left edge."""
    r = d.rules
    licon = r.licon_size
    x = sram6t.place(d, width, length)

    # Place the read stack under the core, RPD on the QB column and RBL clear of the VSS strap
    x["rpd"] = x["inner"] - length["RPD"]
    x["read_vss"] = x["rpd"] - r.licon_gate_space - licon
    x["read_left"] = min(x["read_vss"] - r.diff_enclose_licon, x["rpd"] - r.diff_extension)
    step = r.poly_diff_space if width["RPD"] != width["RPG"] else 0
    x["rpg"] = max(x["inner"] + r.diff_extension + step, x["supply"] + licon + r.li_space - r.licon_gate_space - length["RPG"])
    x["rbl"] = x["rpg"] + length["RPG"] + r.licon_gate_space
    x["read_right"] = max(x["rbl"] + licon + r.diff_enclose_licon, x["rpg"] + length["RPG"] + r.diff_extension)
    x["rwl"] = x["read_right"] + r.poly_licon_diff_space

    # Shift for the mirrored neighbour, with the substrate tie left of the read strip
    tie = d.half(r.diff_space) + tap_width(r) + r.diff_space
    x = sram6t.shift(d, x, max(sram6t.margin(d, x), tie - x["read_left"]))
    x["ptap"] = d.half(r.diff_space)
    x["ptap_right"] = x["ptap"] + tap_width(r)

    # Find the right edge, past the RWL contact
    rwl_right = x["rwl"] + licon
    right = max(sram6t.right_edge(d, length, x), rwl_right + r.poly_enclose_licon_one + d.half(r.poly_space),
                rwl_right + r.npc_enclose_poly_licon + d.half(r.npc_space), rwl_right + d.half(r.li_space),
                x["rwl"] + r.mcon_size + d.half(r.mcon_space))
    x["width"] = d.snap_up(right)

    # Refuse an RBL column that would meet BLB
    if x["rbl"] + licon // 2 + 2 * bitline_half(r) + r.m2_space > x["blb"] + licon // 2:
        raise ValueError("sram8t: no room for the RBL column beside BLB")
    return x


def rows(d, width, length, x):
    """Row places and the cell height, in nm from the bottom edge."""
    r = d.rules
    licon, reach, endcap = r.licon_size, r.li_enclose_licon_one, r.poly_endcap
    track = track_width(r)
    pad_height = d.via_pad()[1]

    # Place the VSS rail's mcons, the RWL row above it and the RBL via pad above that
    y = {"rail": max(d.half(r.li_space), d.half(r.mcon_space))}
    y["vss_top"] = y["rail"] + r.mcon_size + r.m1_enclose_mcon
    y["rwl"] = y["vss_top"] + r.m1_space
    y["rwl_contact"] = y["rwl"] + r.m1_enclose_mcon
    y["rbl_pad"] = y["rwl"] + track + r.m1_space
    y["rbl_contact"] = y["rbl_pad"] + r.m1_enclose_mcon_one
    y["rbl_via"] = y["rbl_pad"] + pad_height // 2

    # Place the substrate tie in the lower left corner
    y["ptap"] = d.half(r.diff_space)
    y["ptap_licon"] = y["ptap"] + r.tap_enclose_licon_one
    y["ptap_top"] = y["ptap_licon"] + licon + r.tap_enclose_licon_one

    # Place the read strip over the poly run from RPG to its RWL contact
    y["run"] = d.half(r.poly_space)
    y["read"] = max(y["run"] + r.poly_width + r.poly_diff_space, d.half(r.diff_space))
    y["read_top"] = y["read"] + max(width[device] for device in READ)
    read = read_strip(d, width, length, x, y["read"])

    # Keep the n strip's diffusion clear of the read strip, the tie and the RWL contact
    lower, _ = sram6t.strips(d, width, length, x)
    tallest = max(width[device] for device in NMOS)
    floor = [y["read_top"] + r.diff_space + tallest, y["ptap_top"] + r.diff_space + tallest,
             y["rwl_contact"] + licon + r.poly_licon_diff_space + tallest]

    # Keep the n strip's gate ends clear of the read stack's poly
    poly = [(x["rpd"], x["inner"], y["read"] + width["RPD"] + endcap, "PD1"),
            (x["rpg"], x["rpg"] + length["RPG"], y["read"] + width["RPG"] + endcap, None),
            (x["rwl"] - r.poly_enclose_licon_one, x["rwl"] + licon + r.poly_enclose_licon_one,
             y["rwl_contact"] + licon + r.poly_enclose_licon, None)]
    for device, (left, right, size) in zip(NMOS, lower.gates):
        for other_left, other_right, top, joined in poly:
            apart = max(left - other_right, other_left - right)
            if device != joined and apart < r.poly_space:
                floor.append(top + clearance(d, r.poly_space, apart) + endcap + size)

    # Keep the n strip's contact li1 clear of the read stack's
    li = [(x["ptap"] + r.diff_enclose_licon, y["ptap_licon"] + licon + reach), (x["read_vss"], read.reach(0)[1]),
          (x["rbl"], max(read.reach(2)[1], y["rbl_contact"] + r.mcon_size)), (x["rwl"], y["rwl_contact"] + licon + lone_reach(d))]
    for name, junction, wing in (("bl", 0, reach), ("q", 1, 0), ("supply", 2, reach), ("qb", 3, 0), ("blb", 4, reach)):
        bottom = lower.cuts(junction)[0][0] - reach
        for left, top in li:
            apart = max(x[name] - wing - left - licon, left - x[name] - licon - wing)
            if apart < r.li_space:
                floor.append(top + clearance(d, r.li_space, apart) - bottom)

    # Keep the BL and BLB via pads above the RWL row
    for junction in (0, 4):
        top_cut = lower.cuts(junction)[-1]
        floor.append(y["rwl"] + track + r.m1_space + pad_height // 2 - (top_cut[0] + top_cut[1]) // 2)

    # Place the n strip and the core above it
    y["lower"] = max(floor)
    y["lower_bottom"] = y["lower"] - tallest
    return sram6t.upper_rows(d, width, length, x, y)


def shapes(d, width, length, x, y):
    """Draw the cell from its columns and rows."""
    r = d.rules
    licon, endcap, mcon = r.licon_size, r.poly_endcap, r.mcon_size
    bitline_cuts = sram6t.core(d, width, length, x, y)

    # Draw the read strip and its licons
    read = read_strip(d, width, length, x, y["read"])
    read.draw()
    vss = read.contact(0, x["read_vss"])
    rbl = read.contact(2, x["rbl"])

    # Draw RPD on the QB column and join it to PD1
    d.box("poly", x["rpd"], y["read"] - endcap, x["inner"], y["read"] + width["RPD"] + endcap)
    d.box("poly", x["inner"] - min(length["PD1"], length["RPD"]), y["read"] + width["RPD"], x["inner"], y["lower"] - width["PD1"])

    # Draw RPG and run its poly under the strip to the RWL contact
    rwl = (x["rwl"], y["rwl_contact"], x["rwl"] + licon, y["rwl_contact"] + licon)
    d.box("poly", x["rpg"], y["run"], x["rpg"] + length["RPG"], y["read"] + width["RPG"] + endcap)
    d.box("poly", x["rpg"], y["run"], rwl[0], y["run"] + r.poly_width)
    d.box("poly", rwl[0] - r.poly_enclose_licon_one, y["run"], rwl[2] + r.poly_enclose_licon_one, rwl[3] + r.poly_enclose_licon)
    d.box("licon", *rwl)
    cut = r.npc_enclose_poly_licon
    d.box("npc", rwl[0] - cut, rwl[1] - cut, rwl[2] + cut, rwl[3] + cut)
    lone = lone_reach(d)
    d.box("li", rwl[0], rwl[1] - lone, rwl[2], rwl[3] + lone)

    # Draw the substrate tie
    d.box("tap", x["ptap"], y["ptap"], x["ptap_right"], y["ptap_top"])
    tie = x["ptap"] + r.diff_enclose_licon
    d.box("licon", tie, y["ptap_licon"], tie + licon, y["ptap_licon"] + licon)
    d.box("li", tie, y["rail"], tie + licon, y["ptap_licon"] + licon + r.li_enclose_licon_one)

    # Drop the tie, the read source and the core's VSS strap onto the VSS rail
    d.box("li", x["read_vss"], y["rail"], x["read_vss"] + licon, vss[1])
    d.box("li", x["supply"], y["rail"], x["supply"] + licon, bitline_cuts["supply"][-1][1])
    for left in (tie, x["read_vss"], x["supply"]):
        d.box("mcon", left, y["rail"], left + mcon, y["rail"] + mcon)

    # Draw the met1 rows
    tracks = {"VSS": (0, y["vss_top"]), "RWL": (y["rwl"], y["rwl"] + track_width(r))} | sram6t.word_rows(d, y)
    d.box("mcon", rwl[0], rwl[1], rwl[0] + mcon, rwl[1] + mcon)
    for name, (bottom, top) in tracks.items():
        d.label("met1", name, d.box("met1", 0, bottom, x["width"], top))

    # Draw the bitlines, and RBL on a via over the read strip's drain
    sram6t.bitlines(d, x, y, bitline_cuts, tracks, "RWL")
    pad_width, pad_height = d.via_pad()
    centre, middle, via = x["rbl"] + licon // 2, y["rbl_via"], r.via_size // 2
    d.box("li", x["rbl"], rbl[0], x["rbl"] + licon, max(rbl[1], y["rbl_contact"] + mcon))
    d.box("mcon", x["rbl"], y["rbl_contact"], x["rbl"] + mcon, y["rbl_contact"] + mcon)
    d.box("via", centre - via, middle - via, centre + via, middle + via)
    d.box("met1", centre - pad_width // 2, y["rbl_pad"], centre + pad_width // 2, y["rbl_pad"] + pad_height)
    d.label("met2", "RBL", d.box("met2", centre - bitline_half(r), 0, centre + bitline_half(r), y["height"]))

    # Draw implants, well and boundary
    implant = r.implant_enclose_diff
    psdm = d.box("psdm", 0, 0, x["ptap_right"] + implant, y["ptap_top"] + implant)
    d.box("nsdm", psdm[2], 0, x["width"], y["lower"] + implant)
    d.box("nsdm", 0, y["lower_bottom"] - implant, x["width"], y["lower"] + implant)
    sram6t.wells(d, x, y)
