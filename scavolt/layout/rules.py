"""Layout rules and layers"""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Rules:
    """One kit's rule values in nanometres, with areas in um2."""

    grid: int
    diff_space: int
    gate_width: int
    nwell_enclose_pdiff: int
    nwell_space_ndiff: int
    nwell_enclose_ntap: int
    poly_width: int
    poly_space: int
    poly_diff_space: int
    poly_tap_space: int
    diff_extension: int
    poly_endcap: int
    licon_size: int
    licon_space: int
    diff_enclose_licon: int
    diff_enclose_licon_one: int
    tap_enclose_licon_one: int
    poly_enclose_licon: int
    poly_enclose_licon_one: int
    licon_gate_space: int
    poly_licon_diff_space: int
    poly_licon_pdiff_space: int
    npc_enclose_poly_licon: int
    npc_space: int
    implant_enclose_diff: int
    li_width: int
    li_space: int
    li_enclose_licon_one: int
    li_area: float
    mcon_size: int
    mcon_space: int
    m1_space: int
    m1_enclose_mcon: int
    m1_enclose_mcon_one: int
    m1_area: float
    via_size: int
    m1_enclose_via: int
    m1_enclose_via_one: int
    m2_space: int
    m2_enclose_via: int


# SkyWater SKY130 periphery rules
SKY130A = Rules(
    grid=5,                         # x.1b manufacturing grid
    diff_space=270,                 # difftap.3
    gate_width=420,                 # difftap.2 transistor width
    nwell_enclose_pdiff=180,        # difftap.8
    nwell_space_ndiff=340,          # difftap.9
    nwell_enclose_ntap=180,         # difftap.10
    poly_width=150,                 # poly.1a
    poly_space=210,                 # poly.2
    poly_diff_space=75,             # poly.4
    poly_tap_space=55,              # poly.5
    diff_extension=250,             # poly.7 diffusion beyond a gate
    poly_endcap=130,                # poly.8
    licon_size=170,                 # licon.1
    licon_space=170,                # licon.2
    diff_enclose_licon=40,          # licon.5a
    diff_enclose_licon_one=60,      # licon.5c
    tap_enclose_licon_one=120,      # licon.7
    poly_enclose_licon=50,          # licon.8
    poly_enclose_licon_one=80,      # licon.8a
    licon_gate_space=55,            # licon.11
    poly_licon_diff_space=190,      # licon.14
    poly_licon_pdiff_space=235,     # licon.9 with psd.5a, as Magic's full rules check it
    npc_enclose_poly_licon=100,     # licon.15
    npc_space=270,                  # npc.2
    implant_enclose_diff=125,       # nsd.5a, nsd.5b, psd.5a, psd.5b
    li_width=170,                   # li.1
    li_space=170,                   # li.3
    li_enclose_licon_one=80,        # li.5
    li_area=0.0561,                 # li.6
    mcon_size=170,                  # ct.1
    mcon_space=190,                 # ct.2
    m1_space=140,                   # m1.2
    m1_enclose_mcon=30,             # m1.4
    m1_enclose_mcon_one=60,         # m1.5
    m1_area=0.083,                  # m1.6
    via_size=150,                   # via.1a
    m1_enclose_via=55,              # via.4a
    m1_enclose_via_one=85,          # via.5a
    m2_space=140,                   # m2.2
    m2_enclose_via=55,              # m2.4
)

# Sky130 GDS layers
SKY130A_LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "boundary": (235, 4),
    "li.label": (67, 5), "li.pin": (67, 16), "met1.label": (68, 5), "met1.pin": (68, 16),
    "met2.label": (69, 5), "met2.pin": (69, 16),
}
