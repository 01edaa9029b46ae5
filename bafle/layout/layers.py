# =============================================================================
# layout/layers.py   SG13G2 GDS layer numbers
# =============================================================================

LAYERS = {
    "Activ":          (1, 0),
    "GatPoly":        (5, 0),
    "Cont":           (6, 0),
    "Metal1pin":      (8, 2),
    "Metal1text":     (8, 25),
    "pSD":            (14, 0),
    "Metal1":         (8, 0),
    "Metal2":         (10, 0),
    "IND":            (27, 0),
    "INDpin":         (27, 2),
    "INDtext":        (27, 25),
    "Metal3":         (30, 0),
    "Substrate":      (40, 0),
    "PWellBlock":     (46, 21),
    "PWelltext":      (46, 25),
    "Metal4":         (50, 0),
    "TEXT":           (63, 0),
    "Metal5":         (67, 0),
    "TopMetal1":      (126, 0),
    "TopMetal1pin":   (126, 2),
    "TopMetal1text":  (126, 25),
    "TopVia2":        (133, 0),
    "TopMetal2":      (134, 0),
    "TopMetal2pin":   (134, 2),
    "TopMetal2text":  (134, 25),
    "Activnofill":    (1, 23),
    "GatPolynofill":  (5, 23),
    "Metal1nofill":   (8, 23),
    "Metal2nofill":   (10, 23),
    "Metal3nofill":   (30, 23),
    "Metal4nofill":   (50, 23),
    "Metal5nofill":   (67, 23),
    "TopMetal1nofill": (126, 23),
    "TopMetal2nofill": (134, 23),
}

NOFILL = ("Activnofill", "GatPolynofill", "Metal1nofill", "Metal2nofill", "Metal3nofill",
          "Metal4nofill", "Metal5nofill", "TopMetal1nofill", "TopMetal2nofill")
