"""Layout rules and layers"""

import dataclasses


# Field and layer names follow the SKY130 stack. On SG13G2 diff and tap are Activ, poly is GatPoly, licon is Cont,
# li is Metal1, mcon is Via1, met1 is Metal2, via is Via2 and met2 is Metal3; npc and nsdm have no layer there.
# supply_straps runs VDD and VSS down the column metal of each cell. Magic extracts SG13G2's wells with their
# resistance, so without the straps the rails of an array's rows meet only through hundreds of kilohms there.
@dataclasses.dataclass(frozen=True)
class Rules:
    """One kit's rule values in nanometres, with areas in um2."""

    grid: int
    width_rule: str
    length_rule: str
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
    implant_enclose_tap: int
    implant_enclose_gate: int
    implant_space_gate: int
    implant_space_diff: int
    implant_space_tap: int
    li_width: int
    li_space: int
    li_enclose_licon_one: int
    li_area: float
    mcon_size: int
    mcon_space: int
    li_enclose_mcon: int
    li_enclose_mcon_one: int
    m1_space: int
    m1_enclose_mcon: int
    m1_enclose_mcon_one: int
    m1_area: float
    m1_wide_width: int
    m1_wide_space: int
    via_size: int
    via_space: int
    m1_enclose_via: int
    m1_enclose_via_one: int
    m2_space: int
    m2_enclose_via: int
    supply_straps: bool


# SkyWater SKY130 periphery rules
SKY130A = Rules(
    grid=5,                         # x.1b manufacturing grid
    width_rule="difftap.2",
    length_rule="poly.1a",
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
    implant_enclose_diff=125,       # nsd.5a, psd.5a
    implant_enclose_tap=125,        # nsd.5b, psd.5b
    implant_enclose_gate=0,         # no rule of its own on this kit
    implant_space_gate=0,
    implant_space_diff=0,
    implant_space_tap=0,
    li_width=170,                   # li.1
    li_space=170,                   # li.3
    li_enclose_licon_one=80,        # li.5
    li_area=0.0561,                 # li.6
    mcon_size=170,                  # ct.1
    mcon_space=190,                 # ct.2
    li_enclose_mcon=0,              # ct.4
    li_enclose_mcon_one=0,          # ct.4
    m1_space=140,                   # m1.2
    m1_enclose_mcon=30,             # m1.4
    m1_enclose_mcon_one=60,         # m1.5
    m1_area=0.083,                  # m1.6
    m1_wide_width=3000,             # m1.3a
    m1_wide_space=280,              # m1.3b
    via_size=150,                   # via.1a
    via_space=170,                  # via.2
    m1_enclose_via=55,              # via.4a
    m1_enclose_via_one=85,          # via.5a
    m2_space=140,                   # m2.2
    m2_enclose_via=55,              # m2.4
    supply_straps=False,
)

# Sky130 GDS layers
SKY130A_LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "boundary": (235, 4),
    "li.label": (67, 5), "li.pin": (67, 16), "met1.label": (68, 5), "met1.pin": (68, 16),
    "met2.label": (69, 5), "met2.pin": (69, 16),
}

# IHP SG13G2 rules, from the SG13G2 Layout Rules
SG13G2 = Rules(
    grid=5,                         # 3.1 drawing grid
    width_rule="Act.a",
    length_rule="Gat.a",
    diff_space=210,                 # Act.b
    gate_width=150,                 # Act.a
    nwell_enclose_pdiff=310,        # NW.c
    nwell_space_ndiff=310,          # NW.d
    nwell_enclose_ntap=240,         # NW.e
    poly_width=130,                 # Gat.a
    poly_space=180,                 # Gat.b
    poly_diff_space=70,             # Gat.d
    poly_tap_space=70,              # Gat.d
    diff_extension=230,             # Act.c
    poly_endcap=180,                # Gat.c
    licon_size=160,                 # Cnt.a
    licon_space=180,                # Cnt.b
    diff_enclose_licon=70,          # Cnt.c
    diff_enclose_licon_one=70,      # Cnt.c
    tap_enclose_licon_one=70,       # Cnt.c
    poly_enclose_licon=70,          # Cnt.d
    poly_enclose_licon_one=70,      # Cnt.d
    licon_gate_space=110,           # Cnt.f
    poly_licon_diff_space=140,      # Cnt.e
    poly_licon_pdiff_space=140,     # Cnt.e
    npc_enclose_poly_licon=0,       # no nitride cut on this kit
    npc_space=0,
    implant_enclose_diff=180,       # pSD.c
    implant_enclose_tap=30,         # pSD.c1
    implant_enclose_gate=300,       # pSD.i
    implant_space_gate=300,         # pSD.j
    implant_space_diff=180,         # pSD.d
    implant_space_tap=30,           # pSD.d1
    li_width=160,                   # M1.a
    li_space=180,                   # M1.b
    li_enclose_licon_one=50,        # M1.c1
    li_area=0.09,                   # M1.d
    mcon_size=190,                  # V1.a
    mcon_space=220,                 # V1.b
    li_enclose_mcon=10,             # V1.c
    li_enclose_mcon_one=50,         # V1.c1
    m1_space=210,                   # M2.b
    m1_enclose_mcon=5,              # M2.c
    m1_enclose_mcon_one=50,         # M2.c1
    m1_area=0.144,                  # M2.d
    m1_wide_width=390,              # M2.e line width
    m1_wide_space=240,              # M2.e
    via_size=190,                   # V2.a
    via_space=220,                  # V2.b
    m1_enclose_via=5,               # V2.c
    m1_enclose_via_one=50,          # V2.c1
    m2_space=210,                   # M3.b
    m2_enclose_via=5,               # M3.c
    supply_straps=True,
)

# SG13G2 GDS layers; None where the kit has no such layer
SG13G2_LAYERS = {
    "nwell": (31, 0), "diff": (1, 0), "tap": (1, 0), "poly": (5, 0), "licon": (6, 0), "npc": None,
    "nsdm": None, "psdm": (14, 0), "li": (8, 0), "mcon": (19, 0), "met1": (10, 0), "via": (29, 0),
    "met2": (30, 0), "boundary": (189, 0),
    "li.label": (8, 25), "li.pin": (8, 2), "met1.label": (10, 25), "met1.pin": (10, 2),
    "met2.label": (30, 25), "met2.pin": (30, 2),
}
