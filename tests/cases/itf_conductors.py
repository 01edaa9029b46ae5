# =============================================================================
# itf_conductors.py   metals, cuts and dielectrics for the wiring hand checks
# =============================================================================
# Typed from the CONDUCTOR, VIA and DIELECTRIC entries of the kit's sg13g2_typ.itf.
# Each metal sits on the dielectrics listed after it and is embedded in the one
# listed just before it, which is 4.1 for every metal of the stack.

from itf_dielectrics import UNDER_METAL1, UNDER_TOPMETAL2

# ----------------------------------------------------------------- metals
# CONDUCTOR THICKNESS (um) and RPSQ (ohm per square)

THICKNESS = {
    "Metal1":     0.42,
    "Metal2":     0.49,
    "Metal3":     0.49,
    "Metal4":     0.49,
    "Metal5":     0.49,
    "TopMetal1":  2.0,
    "TopMetal2":  3.0,
}
RPSQ = {
    "Metal1":     0.110,
    "Metal2":     0.088,
    "Metal3":     0.088,
    "Metal4":     0.088,
    "Metal5":     0.088,
    "TopMetal1":  0.018,
    "TopMetal2":  0.011,
}
EMBEDDING_ER = 4.1

# ----------------------------------------------------------------- dielectrics
# (thickness um, er) under each metal, top first

UNDER = {
    "Metal1":     UNDER_METAL1,
    "Metal2":     [(0.92, 4.1)] + UNDER_METAL1,
    "Metal3":     [(1.03, 4.1), (0.92, 4.1)] + UNDER_METAL1,
    "Metal5":     [(1.03, 4.1), (1.03, 4.1), (1.03, 4.1), (0.92, 4.1)] + UNDER_METAL1,
    "TopMetal1":  [(1.34, 4.1), (1.03, 4.1), (1.03, 4.1), (1.03, 4.1), (0.92, 4.1)] + UNDER_METAL1,
    "TopMetal2":  UNDER_TOPMETAL2,
}

# ----------------------------------------------------------------- cuts
# VIA RPV (ohm per cut) and AREA (um2)

VIAS = {
    "Via1":       (9.0, 0.0361),
    "Via2":       (9.0, 0.0361),
    "Via3":       (9.0, 0.0361),
    "Via4":       (9.0, 0.0361),
    "TopVia1":    (2.2, 0.1764),
    "TopVia2":    (1.1, 0.81),
}
