# =============================================================================
# layout/layers.py   SG13G2 GDS layer numbers and drawing rules
# =============================================================================

# ----------------------------------------------------------------- layers
# Numbers from the kit's sg13g2.lyp

LAYERS = {
    "Activ":          (1, 0),
    "Activpin":       (1, 2),
    "GatPoly":        (5, 0),
    "GatPolypin":     (5, 2),
    "Cont":           (6, 0),
    "nSD":            (7, 0),
    "Metal1":         (8, 0),
    "Metal1pin":      (8, 2),
    "Metal1text":     (8, 25),
    "Metal2":         (10, 0),
    "Metal2pin":      (10, 2),
    "Metal2text":     (10, 25),
    "pSD":            (14, 0),
    "Via1":           (19, 0),
    "RES":            (24, 0),
    "IND":            (27, 0),
    "INDpin":         (27, 2),
    "INDtext":        (27, 25),
    "SalBlock":       (28, 0),
    "Via2":           (29, 0),
    "Metal3":         (30, 0),
    "Metal3pin":      (30, 2),
    "Metal3text":     (30, 25),
    "NWell":          (31, 0),
    "NWellpin":       (31, 2),
    "NWelltext":      (31, 25),
    "MIM":            (36, 0),
    "Substrate":      (40, 0),
    "Substratetext":  (40, 25),
    "ThickGateOx":    (44, 0),
    "PWell":          (46, 0),
    "PWellBlock":     (46, 21),
    "PWelltext":      (46, 25),
    "Via3":           (49, 0),
    "Metal4":         (50, 0),
    "Metal4pin":      (50, 2),
    "Metal4text":     (50, 25),
    "TEXT":           (63, 0),
    "Via4":           (66, 0),
    "Metal5":         (67, 0),
    "Metal5pin":      (67, 2),
    "Metal5text":     (67, 25),
    "Recog":          (99, 0),
    "EXTBlock":       (111, 0),
    "TopVia1":        (125, 0),
    "TopMetal1":      (126, 0),
    "TopMetal1pin":   (126, 2),
    "TopMetal1text":  (126, 25),
    "PolyRes":        (128, 0),
    "Vmim":           (129, 0),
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

    # ----------------------------------------------------------- LU.b
    "nSDBlock":       (7, 21),
}

NOFILL = ("Activnofill", "GatPolynofill", "Metal1nofill", "Metal2nofill", "Metal3nofill",
          "Metal4nofill", "Metal5nofill", "TopMetal1nofill", "TopMetal2nofill")

# ----------------------------------------------------------------- drawing rules
# Values in um, keyed as the kit's PCells key them in sg13g2_tech_mod.json
# (M1.e is M1_e, Metal2 to Metal5 share Mn_). The generators and the own
# rules read them from here and nowhere else.

RULES = {
    # ------------------------------------------------------------- Activ and GatPoly
    "Act_a":      0.15,       # width
    "Act_b":      0.21,       # space
    "Act_c":      0.23,       # source and drain extension beyond GatPoly
    "Gat_a":      0.13,       # width
    "Gat_b":      0.18,       # space
    "Gat_c":      0.18,       # extension beyond Activ
    "Gat_d":      0.07,       # space to Activ

    # ------------------------------------------------------------- implants and well
    "pSD_a":      0.31,       # width
    "pSD_b":      0.31,       # space
    "pSD_c1":     0.03,       # enclosure of P+ Activ in PWell
    "pSD_d":      0.18,       # space to N+ Activ in PWell
    "pSD_d1":     0.03,       # space to N+ Activ in NWell
    "pSD_i":      0.30,       # enclosure of a PFET gate
    "pSD_j":      0.30,       # space to an NFET gate
    "NW_a":       0.62,       # width
    "NW_c":       0.31,       # enclosure of P+ Activ
    "NW_e":       0.24,       # enclosure of an NWell tie

    # ------------------------------------------------------------- Cont
    "Cnt_a":      0.16,       # size
    "Cnt_b":      0.18,       # space
    "Cnt_b1":     0.20,       # space in an array above 4 by 4
    "Cnt_c":      0.07,       # Activ enclosure
    "Cnt_d":      0.07,       # GatPoly enclosure
    "Cnt_e":      0.14,       # GatPoly contact to Activ
    "Cnt_f":      0.11,       # Activ contact to GatPoly
    "Cnt_g2":     0.09,       # pSD overlap of a contact on pSD Activ

    # ------------------------------------------------------------- Metal1 to Metal5
    "M1_a":       0.16,       # width
    "M1_b":       0.18,       # space
    "M1_c1":      0.05,       # endcap enclosure of Cont
    "M1_d":       0.09,       # area, um^2
    "V1_a":       0.19,       # Via1 size
    "V1_b":       0.22,       # Via1 space
    "V1_b1":      0.29,       # Via1 space one way in an array of more than V1_b1_nr rows and columns
    "V1_b1_nr":   3,          # rows and columns, a count
    "V1_c":       0.01,       # Metal1 enclosure of Via1
    "V1_c1":      0.05,       # Metal1 endcap enclosure of Via1
    "Mn_a":       0.20,       # width
    "Mn_b":       0.21,       # space
    "Vn_a":       0.19,       # Via2 to Via4 size
    "Vn_b":       0.22,       # Via2 to Via4 space
    "Vn_b1":      0.29,       # Via2 to Via4 space one way in an array of more than Vn_b1_nr rows and columns
    "Vn_b1_nr":   3,          # rows and columns, a count
    "Vn_c1":      0.05,       # Metal2 to Metal4 endcap enclosure of the via above
    "Mn_c":       0.005,      # enclosure of the via below
    "Mn_c1":      0.05,       # endcap enclosure of the via below (M2.c1 to M5.c1)
    "Mn_d":       0.144,      # area, um^2

    # ------------------------------------------------------------- space beside wide metal
    # space, width above which a line is wide, run above which the space applies
    "M1_e":       0.22,
    "M1_e_w":     0.30,
    "M1_e_cr":    1.0,
    "M1_f":       0.60,
    "M1_f_w":     10.0,
    "M1_f_cr":    10.0,
    "Mn_e":       0.24,
    "Mn_e_w":     0.39,
    "Mn_e_cr":    1.0,
    "Mn_f":       0.60,
    "Mn_f_w":     10.0,
    "Mn_f_cr":    10.0,
    "TM2_bR":     5.0,
    "TM2_bR_w":   5.0,
    "TM2_bR_cr":  50.0,

    # ------------------------------------------------------------- latch-up
    "LU_b":       20.0,       # farthest N+ point outside NWell to a contacted substrate tie
    "LU_d1":      6.00,       # substrate tie's Activ beyond its Cont

    # ------------------------------------------------------------- rppd
    "Rppd_a":     0.50,       # GatPoly width
    "Rppd_b":     0.18,       # pSD enclosure of GatPoly
    "Rppd_c":     0.20,       # SalBlock to Cont, exact
    "Rppd_d":     0.18,       # EXTBlock enclosure of GatPoly
    "Rppd_e":     0.50,       # SalBlock length
    "Sal_c":      0.20,       # SalBlock extension over GatPoly
    "EXTB_c":     0.31,       # EXTBlock to pSD

    # ------------------------------------------------------------- cap_cmim
    "Mim_a":      1.14,       # MIM width
    "Mim_c":      0.60,       # Metal5 enclosure of MIM
    "Mim_d":      0.36,       # MIM enclosure of the top plate's vias
    "Mim_f":      1.30,       # MIM area, um^2
    "Mim_g":      5625.0,     # MIM area of one device, um^2
    "TM1_a":      1.64,       # TopMetal1 width
    "TV1_a":      0.42,       # TopVia1 size, also drawn for Vmim
    "TV1_b":      0.42,       # TopVia1 space, also drawn for Vmim
    "TV1_c":      0.10,       # Metal5 enclosure of TopVia1
    "TV1_d":      0.42,       # TopMetal1 enclosure of TopVia1
    "TM1_b":      1.64,       # TopMetal1 space
    "TV2_a":      0.90,       # TopVia2 size
    "TV2_b":      1.06,       # TopVia2 space
    "TV2_c":      0.50,       # TopMetal1 enclosure of TopVia2
    "TV2_d":      0.50,       # TopMetal2 enclosure of TopVia2
    "TM2_a":      2.00,       # TopMetal2 width
    "TM2_b":      2.00,       # TopMetal2 space
}
