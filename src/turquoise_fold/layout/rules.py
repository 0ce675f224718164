"""SG13G2 rule values that the generator draws to, in nm (SG13G2 Open Source Layout Rules)."""

CONT = 160                 # Cnt.a
CONT_ACTIVE_ENCLOSURE = 70  # Cnt.c
CONT_POLY_ENCLOSURE = 70   # Cnt.d
CONT_TO_GATE = 110         # Cnt.f
POLY_CONT_TO_ACTIVE = 200  # Cnt.e asks 140; 200 keeps the gate bar 180 clear of the source and drain metal
GATE_ENDCAP = 180          # Gat.c
METAL1_ENDCAP = 50         # M1.c1, V1.c1
METAL_SPACE = 210          # Mn.b, also above M1.b
VIA = 200                  # Magic's via region; the cut is 190 (V1.a, Vn.a)
VIA_ENDCAP = 50            # V1.c1, Vn.c1
ACTIVE_SPACE = 210         # Act.b
M1_AREA = 90000            # M1.d, in nm2
NWELL_ENCLOSURE = 620      # NW.c1 and NW.e1: P+ active and an N+ tie, both inside ThickGateOx
NWELL_TO_TIE = 620         # NW.f1: a substrate tie in P+ active inside ThickGateOx
NWELL_TO_NACTIVE = 620     # NW.d1: N+ active inside ThickGateOx outside the well

# Drawn widths of the generator's own wires.
STRIP = 260                # source and drain Metal1 over a contact column
LINE = 260                 # Metal2 buses and exits, Metal3 trunks
TRUNK_PITCH = 700           # wider than the line and its space, so that trunks couple less
RING_ACTIVE = 340          # P+ ring width; the ThickGateOx band over it then passes TGO.f
RING_METAL = 260           # kept below 300 so that the ring is not a wide Metal1 line (M1.e)

# Pitches that follow from the rules above.
END_STRIP = CONT_ACTIVE_ENCLOSURE + CONT + CONT_TO_GATE   # 340, above Act.c of 230
INNER_STRIP = 2 * CONT_TO_GATE + CONT                      # 380
GATE_PAD = POLY_CONT_TO_ACTIVE + CONT + CONT_POLY_ENCLOSURE  # 430 of poly beyond the active
BAR_LOW = POLY_CONT_TO_ACTIVE - 20                          # gate bar Metal1 from 180
BAR_HIGH = POLY_CONT_TO_ACTIVE + CONT + 80                  # to 440 beyond the active
