# Layout rules and layers

from dataclasses import dataclass


class RuleError(ValueError):
    """A size that no drawing within the rules can meet."""

GRID = 5

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}


@dataclass(frozen=True)
class Rule:
    name: str
    value: int
    text: str


def _table(*rows):
    """Lengths in nm, areas (rules whose text names um2) in nm2."""
    return {name: Rule(name, round(value * (1e6 if "um2" in text else 1000)), text) for name, value, text in rows}


# Values in um from "SG13G2 Layout Rules", chapter 5 and section 7.2.2
_COMMON = [
    ("NW.a", 0.62, "Min. NWell width"),
    ("NW.b", 0.62, "Min. NWell space or notch (same net)"),
    ("Act.a", 0.15, "Min. Activ width"),
    ("Act.b", 0.21, "Min. Activ space or notch"),
    ("Act.c", 0.23, "Min. Activ drain/source extension"),
    ("Gat.b", 0.18, "Min. GatPoly space or notch"),
    ("Gat.c", 0.18, "Min. GatPoly extension over Activ (end cap)"),
    ("Gat.d", 0.07, "Min. GatPoly space to Activ"),
    ("pSD.a", 0.31, "Min. pSD width"),
    ("pSD.b", 0.31, "Min. pSD space or notch"),
    ("pSD.c", 0.18, "Min. pSD enclosure of P+Activ in NWell"),
    ("pSD.c1", 0.03, "Min. pSD enclosure of P+Activ in PWell"),
    ("pSD.d", 0.18, "Min. pSD space to unrelated N+Activ in PWell"),
    ("pSD.d1", 0.03, "Min. pSD space to N+Activ in NWell"),
    ("Cnt.a", 0.16, "Min. and max. Cont width"),
    ("Cnt.b", 0.18, "Min. Cont space"),
    ("Cnt.c", 0.07, "Min. Activ enclosure of Cont"),
    ("Cnt.d", 0.07, "Min. GatPoly enclosure of Cont"),
    ("Cnt.e", 0.14, "Min. Cont on GatPoly space to Activ"),
    ("Cnt.f", 0.11, "Min. Cont on Activ space to GatPoly"),
    ("M1.a", 0.16, "Min. Metal1 width"),
    ("M1.b", 0.18, "Min. Metal1 space or notch"),
    ("M1.c1", 0.05, "Min. Metal1 endcap enclosure of Cont"),
    ("M1.d", 0.09, "Min. Metal1 area (um2)"),
    ("M1.e", 0.22, "Min. space of Metal1 lines wider than 0.3 um over a parallel run above 1 um"),
    ("M1.f", 0.60, "Min. space of Metal1 lines wider than 10 um over a parallel run above 10 um"),
    ("Mn.a", 0.20, "Min. Metal(n) width"),
    ("Mn.b", 0.21, "Min. Metal(n) space or notch"),
    ("Mn.c", 0.005, "Min. Metal(n) enclosure of Via(n-1)"),
    ("Mn.c1", 0.05, "Min. Metal(n) endcap enclosure of Via(n-1)"),
    ("Mn.d", 0.144, "Min. Metal(n) area (um2)"),
    ("Mn.e", 0.24, "Min. space of Metal(n) lines wider than 0.39 um over a parallel run above 1 um"),
    ("Mn.f", 0.60, "Min. space of Metal(n) lines wider than 10 um over a parallel run above 10 um"),
    ("V1.a", 0.19, "Min. and max. Via1 width"),
    ("V1.b", 0.22, "Min. Via1 space"),
    ("V1.c", 0.01, "Min. Metal1 enclosure of Via1"),
    ("V1.c1", 0.05, "Min. Metal1 endcap enclosure of Via1"),
    ("Vn.a", 0.19, "Min. and max. Via(n) width"),
    ("Vn.b", 0.22, "Min. Via(n) space"),
    ("Vn.c", 0.005, "Min. Metal(n) enclosure of Via(n)"),
    ("Vn.c1", 0.05, "Min. Metal(n) endcap enclosure of Via(n)"),
    ("TM2.b", 2.0, "Min. TopMetal2 space or notch"),
    ("TM2.bR", 5.0, "Min. space of TopMetal2 lines wider than 5 um over a parallel run above 50 um"),
    ("LU.a", 20.0, "Max. space from P+Activ inside NWell to an nSD-NWell tie"),
    ("LU.b", 20.0, "Max. space from N+Activ inside PWell to a pSD-PWell tie"),
    ("LU.d", 6.0, "Max. extension of NWell tie Activ beyond Cont"),
]

# Thick-oxide (3.3 V) variants of the gate, well, implant and oxide rules
_HV = [
    ("Gat.a3", 0.45, "Min. GatPoly width for channel length of 3.3 V NFET"),
    ("Gat.a4", 0.40, "Min. GatPoly width for channel length of 3.3 V PFET"),
    ("Gat.b1", 0.25, "Min. space between unrelated 3.3 V GatPoly over Activ regions"),
    ("NW.c1", 0.62, "Min. NWell enclosure of P+Activ inside ThickGateOx"),
    ("NW.d1", 0.62, "Min. NWell space to external N+Activ inside ThickGateOx"),
    ("NW.e1", 0.62, "Min. NWell enclosure of NWell tie in N+Activ inside ThickGateOx"),
    ("NW.f1", 0.62, "Min. NWell space to substrate tie in P+Activ inside ThickGateOx"),
    ("pSD.i1", 0.40, "Min. pSD enclosure of PFET gate inside ThickGateOx"),
    ("pSD.j1", 0.40, "Min. pSD space to NFET gate inside ThickGateOx"),
    ("TGO.a", 0.27, "Min. ThickGateOx extension over Activ"),
    ("TGO.c", 0.34, "Min. ThickGateOx extension over GatPoly over Activ"),
    ("TGO.e", 0.86, "Min. ThickGateOx space (merge if less than this value)"),
    ("TGO.f", 0.86, "Min. ThickGateOx width"),
]

# Wide-line spacing: rule, the layers that it covers, and the width and parallel run (nm) that a pair of
# lines must exceed for it to apply, from the rule texts of sections 5.16, 5.17 and 5.25
WIDE_SPACING = [
    ("M1.e", ("Metal1",), 300, 1000),
    ("M1.f", ("Metal1",), 10000, 10000),
    ("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 390, 1000),
    ("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10000, 10000),
    ("TM2.bR", ("TopMetal2",), 5000, 50000),
]

CLASSES = {"hv": _table(*_COMMON, *_HV)}

# model: (device class, polarity)
MODELS = {"sg13_hv_nmos": ("hv", "n"), "sg13_hv_pmos": ("hv", "p")}


def rules(device_class="hv"):
    if device_class not in CLASSES:
        raise KeyError(f"no rules for device class {device_class!r}; known: {', '.join(CLASSES)}")
    return CLASSES[device_class]


def value(name, device_class="hv"):
    return rules(device_class)[name].value


def min_length(model):
    device_class, polarity = MODELS[model]
    return value("Gat.a3" if polarity == "n" else "Gat.a4", device_class)


def min_finger_width(model):
    """The narrowest Activ that holds a column of contacts (Cnt.a inside Cnt.c on both sides)."""
    device_class = MODELS[model][0]
    return max(value("Act.a", device_class), value("Cnt.a", device_class) + 2 * value("Cnt.c", device_class))


def contact_column(length, rule, pitch=0):
    """Offsets of the contacts that fit along length of Activ, centred, at pitch or else the least pitch."""
    size, margin = rule("Cnt.a"), rule("Cnt.c")
    if length - 2 * margin < size:
        raise RuleError(f"{length} nm of Activ holds no contact (Cnt.a inside Cnt.c)")
    pitch = pitch or size + rule("Cnt.b")
    count = (length - 2 * margin - size) // pitch + 1
    used = (count - 1) * pitch + size
    start = (length - used) // 2 // GRID * GRID
    return [start + index * pitch for index in range(count)]
