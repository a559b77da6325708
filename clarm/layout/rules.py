"""SKY130 rule values used by the layout generators.

Every value is in nanometres on the 5 nm manufacturing grid. The names follow
the rule numbers of the SKY130 periphery rules where one rule sets the value.
Values above the kit's minimum carry the margin named beside them.
"""

# Grid
GRID = 5

# Diffusion and tap
DIFF_WIDTH = 150            # difftap.1
DIFF_SPACE = 270            # difftap.3
TAP_TO_DIFF = 400           # difftap.9 with margin for the implant edges
NWELL_ENCLOSE_NTAP = 180    # nsd enclosed by nwell (difftap.8)
PTAP_TO_NWELL = 340         # difftap.10 is 130, kept wide for the implant

# Poly
POLY_WIDTH = 150            # poly.1a
POLY_SPACE = 210            # poly.2
POLY_ENDCAP = 130           # poly.8
DIFF_EXTENSION = 250        # poly.7
POLY_TO_DIFF = 75           # poly.4

# Local contact (licon)
CONTACT = 170               # licon.1
CONTACT_SPACE = 170         # licon.2
DIFF_ENCLOSE_CONTACT = 60   # licon.5c, used on every side
POLY_TO_CONTACT = 65        # licon.11 is 55, kept at 65
POLY_ENCLOSE_CONTACT = 50   # licon.8
POLY_ENCLOSE_CONTACT_END = 80   # licon.8a
POLY_CONTACT_TO_DIFF = 190  # licon.14
POLY_CONTACT_TO_PDIFF = 235 # licon.9 with psdm.5a

# Local interconnect (li1)
LI_WIDTH = 170              # li.1
LI_SPACE = 170              # li.3
LI_ENCLOSE_CONTACT_END = 80 # li.5

# Metal 1 and mcon
MCON = 170                  # ct.1
MET1_WIDTH = 140            # m1.1
MET1_SPACE = 140            # m1.2
MET1_ENCLOSE_MCON = 30      # m1.4
MET1_ENCLOSE_MCON_END = 60  # m1.5

# Via 1 and metal 2; Magic draws a via with its enclosure, 260 nm for one cut
VIA1_DRAWN = 260            # via.1a of 150 plus 55 on each side
MET2_WIDTH = 140            # m2.1
MET2_SPACE = 140            # m2.2
VIA1_END_EXTRA = 30         # via.5a and m2.5 want 85 on one pair of sides

# Via 2 and metal 3; Magic draws 280 nm for one cut
VIA2_DRAWN = 280            # via2.1a of 200 plus 40 on each side
MET3_WIDTH = 300            # m3.1
MET3_SPACE = 300            # m3.2
VIA2_END_EXTRA = 45         # via2.4a wants 85 on one pair of sides

# Transistor limits accepted by the generators
NFET_MIN_WIDTH = 420        # smallest nfet_01v8 or pfet_01v8 finger the generators draw
NFET_MIN_LENGTH = 150       # nfet_01v8 and pfet_01v8 minimum channel length
