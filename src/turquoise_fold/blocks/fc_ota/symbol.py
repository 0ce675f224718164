"""Where the pins of fc_ota's xschem symbol lie."""

# Where each pin leaves the symbol's triangle, in xschem units with y downwards, and its direction
PLACES = {
    "INP": (-80, -30, "in"), "INN": (-80, 30, "in"), "OUT": (80, 0, "out"),
    "VDD": (-20, -80, "inout"), "IREF": (20, -80, "in"), "VSS": (0, 80, "inout"),
}
# The end of each pin's lead on the triangle's edge
LEADS = {"INP": (-60, -30), "INN": (-60, 30), "OUT": (60, 0), "VDD": (-20, -40), "IREF": (20, -20), "VSS": (0, 30)}
