"""Process kits"""

import dataclasses
import os
from pathlib import Path

from .errors import InputError


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    signoff: str
    folder: str
    nfet: str
    pfet: str
    library: str
    sections: dict
    mismatch: str
    scale: float
    nominal_vdd: float
    contacted_diffusion_um: float
    fingers: str
    min_width_um: float
    min_length_um: float
    spice_init: tuple = ()
    osdi_folder: str = ""

    @property
    def short(self):
        """The kit's part of the sign-off files' names, such as p10t_sg13g2.toml."""
        return self.signoff.replace("ihp-", "")

    @property
    def root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.folder

    def startup(self):
        """The kit's own lines of an ngspice .spiceinit: compatibility mode and compiled models."""
        lines = list(self.spice_init)
        if self.osdi_folder:
            lines += [f"osdi {path}" for path in sorted((self.root / self.osdi_folder).glob("*.osdi"))]
        return lines

    def length(self, micrometres):
        """A length in the netlist's own unit."""
        value = micrometres * self.scale
        return f"{value:.6g}" if self.scale == 1 else f"{value * 1e6:.6g}u"

    def area(self, square_micrometres):
        value = square_micrometres * self.scale * self.scale
        return f"{value:.6g}" if self.scale == 1 else f"{value * 1e12:.6g}p"

    def instance(self, name, drain, gate, source, body, kind, width, length):
        """A device line with the kit's model, units, one finger and contacted diffusion."""
        diffusion = width * self.contacted_diffusion_um
        perimeter = 2 * (width + self.contacted_diffusion_um)
        model = self.nfet if kind == "nfet" else self.pfet
        return (f"{name} {drain} {gate} {source} {body} {model} W={self.length(width)} L={self.length(length)} "
                f"{self.fingers} ad={self.area(diffusion)} as={self.area(diffusion)} pd={self.length(perimeter)} "
                f"ps={self.length(perimeter)}")


KITS = {
    "sky130A": Kit(
        name="sky130A", signoff="sky130", folder="sky130A",
        nfet="sky130_fd_pr__nfet_01v8", pfet="sky130_fd_pr__pfet_01v8",
        library="libs.tech/combined/sky130.lib.spice",
        sections={"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"},
        mismatch="tt_mm", scale=1.0, nominal_vdd=1.8, contacted_diffusion_um=0.29,
        fingers="nf=1", min_width_um=0.42, min_length_um=0.15,
        spice_init=("set ngbehavior=hsa",)),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2", signoff="ihp-sg13g2", folder="ihp-sg13g2",
        nfet="sg13_lv_nmos", pfet="sg13_lv_pmos",
        library="libs.tech/ngspice/models/cornerMOSlv.lib",
        sections={"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"},
        mismatch="mos_tt_mismatch", scale=1e-6, nominal_vdd=1.2, contacted_diffusion_um=0.31,
        fingers="ng=1", min_width_um=0.15, min_length_um=0.13,
        osdi_folder="libs.tech/ngspice/osdi"),
}


def kit(name):
    """The kit of a --pdk name, refused before any run where it is unknown or not installed."""
    if name not in KITS:
        raise InputError(f"--pdk {name}: unknown kit; scavolt knows {', '.join(KITS)}")
    found = KITS[name]
    if not (found.root / found.library).is_file():
        raise InputError(f"--pdk {name}: the kit is not installed ({found.root / found.library} is missing)")
    return found
