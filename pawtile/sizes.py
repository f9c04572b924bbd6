# Routing and spacing sizes

from . import rules

_rule = rules.value

# Metal1 strap over a contact column or a gate contact, just wide enough for Via1 with V1.c on both sides
STRAP = _rule("V1.a") + 2 * _rule("V1.c")

# The narrowest Activ that holds a contact, used for every ring and tap row
TAP_WIDTH = _rule("Cnt.a") + 2 * _rule("Cnt.c")

# Metal2 track width and pitch, both chosen above their floors below (Mn.a, and Mn.b between tracks)
TRACK = 300
TRACK_PITCH = 600

# Centre of the first track, from the Activ edge. A choice that puts the track's edge 130 nm
# beyond the gate contact head (Cnt.e + Cnt.a + Cnt.d above the Activ).
FIRST_TRACK = 650

# Metal2 beyond a Via1 centre at a track's end, which leaves Mn.c1 around the via
TRACK_END = TRACK // 2

# From the guarded shapes to a ring's inner edge. A choice above the larger of Act.b and the
# pSD.d that a p ring's implant (pSD.c1 inside its edge) needs from N+ Activ.
RING_MARGIN = 300

# From an NWell edge to N+ or P+ Activ outside it, a choice rounded up from NW.d1 and NW.f1
WELL_SPACE = 700

# Each chosen size with the least value that its rules allow
FLOORS = {
    "TRACK": max(_rule("Mn.a"), _rule("V1.a") + 2 * _rule("Mn.c")),
    "TRACK_PITCH": TRACK + _rule("Mn.b"),
    "FIRST_TRACK": _rule("Cnt.e") + _rule("Cnt.a") + _rule("Cnt.d") + TRACK // 2,
    "TRACK_END": _rule("V1.a") // 2 + _rule("Mn.c1"),
    "RING_MARGIN": max(_rule("Act.b"), _rule("M1.b"), _rule("pSD.c1") + _rule("pSD.d")),
    "WELL_SPACE": max(_rule("NW.d1"), _rule("NW.f1")),
}
