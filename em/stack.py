# ------------------------------------------------------------------------------
# stack.py
# SG13G2 back-end stack for the EM structures
# ------------------------------------------------------------------------------

# Heights are in um from the silicon surface. Thicknesses and spacings are the
# targets of the SG13G2 Process Specification, Rev. 1.2, section 2.16. Sheet
# resistances and cut resistances are the targets of sections 2.13 and 2.14.
# Permittivities and the silicon resistivities are those of the cross-sections
# in section 1.1 (Figs. 1.1.1 and 1.1.2).

from dataclasses import dataclass


@dataclass(frozen=True)
class Metal:
    name:   str
    gds:    tuple
    bottom: float      # um
    thick:  float      # um
    sheet:  float      # ohm/sq

    @property
    def top(self):
        return round(self.bottom + self.thick, 4)

    @property
    def conductivity(self):
        """S/m, from the sheet resistance and the thickness."""
        return 1.0 / (self.sheet * self.thick * 1e-6)


@dataclass(frozen=True)
class Via:
    name:  str
    gds:   tuple
    below: str
    above: str
    size:  float       # um, square cut
    ohms:  float       # per cut


@dataclass(frozen=True)
class Dielectric:
    name:         str
    bottom:       float
    top:          float
    permittivity: float
    conductivity: float = 0.0    # S/m


# ==============================================================================
# Metals
# ==============================================================================
METALS = {
    "Metal1":    Metal("Metal1",    (8, 0),    0.64, 0.42, 0.110),
    "Metal2":    Metal("Metal2",    (10, 0),   1.60, 0.49, 0.088),
    "Metal3":    Metal("Metal3",    (30, 0),   2.63, 0.49, 0.088),
    "Metal4":    Metal("Metal4",    (50, 0),   3.66, 0.49, 0.088),
    "Metal5":    Metal("Metal5",    (67, 0),   4.69, 0.49, 0.088),
    "TopMetal1": Metal("TopMetal1", (126, 0),  6.03, 2.00, 0.018),
    "TopMetal2": Metal("TopMetal2", (134, 0), 10.83, 3.00, 0.011),
}

# text layer of each metal's pin labels
LABEL_DATATYPE = 25

# ==============================================================================
# Vias
# ==============================================================================
VIAS = {
    "Via1":    Via("Via1",    (19, 0),  "Metal1",    "Metal2",    0.19, 9.0),
    "Via2":    Via("Via2",    (29, 0),  "Metal2",    "Metal3",    0.19, 9.0),
    "Via3":    Via("Via3",    (49, 0),  "Metal3",    "Metal4",    0.19, 9.0),
    "Via4":    Via("Via4",    (66, 0),  "Metal4",    "Metal5",    0.19, 9.0),
    "TopVia1": Via("TopVia1", (125, 0), "Metal5",    "TopMetal1", 0.42, 2.2),
    "TopVia2": Via("TopVia2", (133, 0), "TopMetal1", "TopMetal2", 0.90, 1.1),
}

ORDER = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


def via_bottom(via):
    return METALS[via.below].top


def via_top(via):
    return METALS[via.above].bottom


def via_conductivity(via):
    """S/m of one cut, from its resistance, size and height."""
    height = via_top(via) - via_bottom(via)
    return height * 1e-6 / (via.ohms * (via.size * 1e-6) ** 2)


def z_range(layer):
    """Bottom and top in um of a metal or via layer, by name."""
    if layer in METALS:
        return METALS[layer].bottom, METALS[layer].top
    return via_bottom(VIAS[layer]), via_top(VIAS[layer])


def conductivity(layer):
    if layer in METALS:
        return METALS[layer].conductivity
    return via_conductivity(VIAS[layer])


# ==============================================================================
# Dielectrics and silicon
# ==============================================================================
# The inter-metal oxide is one layer from the silicon surface to the top of
# the passivation oxide (1.5 um over TopMetal2), under 0.4 um of nitride. The
# 50 nm nitride within the first dielectric is left out, as the process
# specification's remark on Fig. 1.1.2 allows for a homogeneous layer.
# The bulk is cut 20 um below the surface, and its back face is PEC.
PASSIVATION_OXIDE = 1.5
PASSIVATION_NITRIDE = 0.4
EPI = 3.75
SILICON_DEPTH = 20.0

OXIDE_TOP = round(METALS["TopMetal2"].top + PASSIVATION_OXIDE, 4)

DIELECTRICS = [
    Dielectric("bulk",    -SILICON_DEPTH, -EPI,      11.9, 2.0),   # 50 ohm cm
    Dielectric("epi",     -EPI,           0.0,       11.9, 5.0),   # 20 ohm cm
    Dielectric("oxide",   0.0,            OXIDE_TOP, 4.1),
    Dielectric("nitride", OXIDE_TOP,      round(OXIDE_TOP + PASSIVATION_NITRIDE, 4), 6.6),
]

# air over the passivation, up to the domain's lid
AIR_HEIGHT = 20.0
AIR = Dielectric("air", DIELECTRICS[-1].top, DIELECTRICS[-1].top + AIR_HEIGHT, 1.0)

# EMerge leaves a volume above this conductivity out of the solve and gives
# its faces a surface impedance, which suits every metal here above 10 GHz.
# The kit's FEM flow models metal loss the same way (EM Simulation Overview
# for IHP SG13G2 OPDK, Inductor 400pH @ 40 GHz, Palace simulation).
SURFACE_IMPEDANCE_LIMIT = 1e4
