# Routing and spacing sizes

from . import rules

_rule = rules.value

# Metal1 strap over a contact column or a gate contact, just wide enough for Via1 with V1.c on both sides
STRAP = _rule("V1.a") + 2 * _rule("V1.c")

# The narrowest Activ that holds a contact, used for every ring and tap row
TAP_WIDTH = _rule("Cnt.a") + 2 * _rule("Cnt.c")

# Space between two vias of different nets, a grid step above V1.b and Vn.b. Magic's GDS input grows each
# cut by half of that rule to merge via arrays, so two cuts at exactly the rule's space become one, and
# the sign-off extraction would short the nets through it.
VIA_SPACE = _rule("V1.b") + rules.GRID

# Metal2 track width and pitch, at their floors: Mn.a, and the larger of Mn.b between tracks and VIA_SPACE
# between vias on neighbouring lines
TRACK = 200
TRACK_PITCH = 415

# Centre of a row's first gate line above its Activ, over the middle of the gate contacts. The diffusion
# lines start one pitch below it, over the row's own Activ.
GATE_LINE = _rule("Cnt.e") + _rule("Cnt.a") // 2

# Metal1 under a Via1 at the end of a strap: wide enough for the V1.c1 endcap on both sides, so that the
# strap may stop V1.c beyond the via. It stays under the 0.3 um of M1.e.
VIA_PAD = _rule("V1.a") + 2 * _rule("V1.c1")
PAD_END = _rule("V1.a") // 2 + _rule("V1.c")

# Metal2 beyond a Via1 centre at a track's end, which leaves Mn.c1 around the via
TRACK_END = _rule("V1.a") // 2 + _rule("Mn.c1")

# From the guarded shapes to a ring's inner edge. A choice above the larger of Act.b and the
# pSD.d that a p ring's implant (pSD.c1 inside its edge) needs from N+ Activ.
RING_MARGIN = 300

# From an NWell edge to N+ or P+ Activ outside it, a choice rounded up from NW.d1 and NW.f1
WELL_SPACE = 700

# Each chosen size with the least value that its rules allow
FLOORS = {
    "TRACK": max(_rule("Mn.a"), _rule("V1.a") + 2 * _rule("Mn.c")),
    "TRACK_PITCH": max(TRACK + _rule("Mn.b"), _rule("V1.a") + VIA_SPACE),
    "VIA_SPACE": max(_rule("V1.b"), _rule("Vn.b")) + rules.GRID,
    "GATE_LINE": _rule("Cnt.e") + _rule("Cnt.a") // 2,
    "VIA_PAD": _rule("V1.a") + 2 * _rule("V1.c1"),
    "PAD_END": _rule("V1.a") // 2 + _rule("V1.c"),
    "TRACK_END": _rule("V1.a") // 2 + _rule("Mn.c1"),
    "RING_MARGIN": max(_rule("Act.b"), _rule("M1.b"), _rule("pSD.c1") + _rule("pSD.d")),
    "WELL_SPACE": max(_rule("NW.d1"), _rule("NW.f1")),
}
