"""The devices of fc_ota, their roles and matched groups, and the points of its budgets."""

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# Role: model, gm/ID at the typical corner and 27 C, L in um. None is solved by the sizing.
ROLES = {
    "pair": (NMOS, None, 1.0),
    "fold_source": (PMOS, 8.0, 1.0),
    "p_cascode": (PMOS, 12.0, 0.5),
    "n_cascode": (NMOS, 12.0, 1.0),
    "n_mirror": (NMOS, 8.0, 2.0),
    "n_sink": (NMOS, 8.0, 2.0),
    "p_bias_diode": (PMOS, None, 2.0),
    "n_bias_diode": (NMOS, None, 2.0),
    "clamp": (NMOS, None, 1.0),
}
DEVICES = {
    "Q1": "pair", "Q2": "pair",
    "Q3": "fold_source", "Q4": "fold_source", "Q11": "fold_source", "QB5": "fold_source",
    "Q5": "p_cascode", "Q6": "p_cascode",
    "Q7": "n_cascode", "Q8": "n_cascode",
    "Q9": "n_mirror", "Q10": "n_mirror",
    "QT": "n_sink", "QB1": "n_sink", "QB2": "n_sink", "QB3": "n_sink",
    "QB4": "p_bias_diode", "QB6": "n_bias_diode",
    "Q12": "clamp", "Q13": "clamp",
}
ORDER = ["Q1", "Q2", "Q3", "Q4", "Q5", "Q6", "Q7", "Q8", "Q9", "Q10", "Q11", "Q12", "Q13", "QT",
         "QB1", "QB2", "QB3", "QB4", "QB5", "QB6"]
NOMINAL = ("typ", 27.0)
UGF_CORNER = ("ss", 125.0)
GAIN_CORNER = ("ff", 125.0)
MARGIN_CORNER = ("ff", -40.0)

# Devices whose headroom the cascode bias diodes set; every other device keeps headroom_other_v.
HEADROOM_DEVICES = ("Q3", "Q4", "Q9", "Q10")
# Devices that set the gate lines, apart from the core
BIAS_NETWORK = ("QB1", "QB2", "QB3", "QB4", "QB5", "QB6", "Q11")
# The clamps are off at rest, so they have no headroom to keep.
OFF_AT_REST = ("Q12", "Q13")

# Each family is one array, its reference first; every member takes the reference's model, L and unit width.
FAMILIES = {
    "VBP": ("Q11", "Q3", "Q4", "QB5"),
    "VBN": ("QB1", "QB2", "QB3", "QT"),
    "cascode": ("Q7", "Q8"),
    "mirror": ("Q9", "Q10"),
    "p_cascode": ("Q5", "Q6"),
}

# The pair is drawn in two cross-coupled rows, and the clamps as single fingers on either side of VBP.
PAIR = ("Q1", "Q2")
CLAMPS = ("Q12", "Q13")
MATCHED = {**FAMILIES, "pair": PAIR, "clamp": CLAMPS}


def family_of(name: str) -> tuple | None:
    """The matched group that a device belongs to, if any."""
    for members in MATCHED.values():
        if name in members:
            return members
    return None


def model(name: str) -> str:
    return ROLES[DEVICES[name]][0]


def table_model(name: str) -> str:
    """The device table that a device is sized from."""
    return model(name)
