# pawtile

pawtile is a Python library on klayout.db that draws matched analog layout for IHP SG13G2 in its 3.3 V devices (sg13_hv_nmos and sg13_hv_pmos). You describe a primitive once, as a placement of unit fingers and the nets between them. The tiler writes GDS from that description and the netlister writes SPICE from it, so the layout and the netlist that it is checked against come from the same source.

The unit finger is drawn by pawtile itself from the rule values in `pawtile/rules.py`, each of which carries its rule name from "SG13G2 Layout Rules". No PCell of the kit is placed or copied.

## Commands

On a fresh machine with the tools listed below, run these two from the repository's root:

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` (`build/gds`, `build/netlist`) and writes `build/area.csv` |
| `make check` | runs the tests, the centroid and ring checks, the sign-off (`signoff run signoff/comparator.toml`) and the area cross-check |

`.ci/run` installs the Python packages (`pip install ".[test]"`), builds from source and calls `make check`, then prints `signoff/pending`.

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.10 or newer, with klayout and numpy (`pip install .`) | the library, the build and the own checks |
| pytest | the tests |
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS and extraction with Magic and netgen, the specification rows, the committed views and the planted faults |
| KLayout, Magic, netgen and ngspice on PATH, and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | what `signoff` runs |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/comparator.toml` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints. The kit's KLayout LVS deck is not run by the project, because signoff's LVS uses Magic and netgen.

## Describing a primitive

A `Cell` holds devices (model, finger width, length and nets), rows of fingers, wires and ports. A row is a sequence of fingers, each with its gate net and its two diffusion nets. The compiler shares the diffusion of two neighbouring fingers whose facing nets agree and breaks it where they differ. It then draws a Metal1 strap from every terminal to a Metal2 track of its net, with the gate tracks above the row and the diffusion tracks below it. Tracks that you name as balanced (the two gates of a pair, say) are drawn to the same length. A net that you name twice in a row's track order gets a track at both places, which is how the pair's gate and drain tracks are shielded by VDD and TAIL on both sides.

The input pair of the comparator is made and written like this:

```python
from pawtile import primitives
from pawtile.netlister import write_spice
from pawtile.tiler import write_gds

pair = primitives.cc_pair(width=28000, length=1000, fingers=4)  # nm
write_gds(pair, "build/gds/cc_pair.gds")
write_spice(pair, "build/netlist/cc_pair.spice")
```

Patterns return sequences of unit labels:

| Pattern | Sequence |
|---|---|
| `abba(2, 2)` | ABBA |
| `abba(4, 4)` | ABBAABBA |
| `interleave(2, 2)` | ABAB |
| `with_dummies(sequence)` | one dummy finger at each end |

`unit_fingers` turns a sequence into fingers in units of two, with the drain between the fingers of a unit and the source shared with the next unit. The compiler refuses an ABBA pattern with unequal units, an odd finger count where units of two are needed, a width or length off the 5 nm grid or below the rule minimum, and a net that no port or device names. It writes no GDS in that case.

## Primitives

| Primitive | Cell | Test cell |
|---|---|---|
| common-centroid input pair with dummies | `cc_pair`: two sg13_hv_pmos of W/L = 28/1 um, four fingers each, DABBAD | `cc_pair_test`, inside an n+ ring on VDD |
| closed guard ring | `ring`: p+ on the substrate, or n+ in an NWell that the ring fills | `ring_test`, a PMOS in its n+ ring and an NMOS, both in a p+ ring on VSS |
| tap row | `taps`: substrate or well contacts at the least pitch | `taps_test`, an NMOS with a substrate tap row |

Each test cell labels its ports on metal in its top cell. Its netlist, written by the netlister, is committed under `netlist/` as the schematic that signoff's LVS compares the layout with. The sign-off holds the committed files equal to a fresh build.

The ports of `cc_pair` are:

| Port | Net |
|---|---|
| INP, INN | gates of MA and MB |
| DP, DN | drains of MA and MB |
| TAIL | the common source, and both diffusions of each dummy |
| VDD | the body, and the gates of the dummies |

A ring has one port, its net, and a tap row has one too. The pair is drawn in one row.

Because both gate tracks have the same length and the same neighbours, the two gates carry nearly the same wiring capacitance. In the extracted netlist of `cc_pair_test` from signoff's pex check (`build/signoff/comparator/netlists/cc_pair_test.spice`, written by `make check` at the commit that added this paragraph), INP carries 8.74 fF and INN 8.79 fF. The two-row form, mirrored in y for a centroid common in both directions, is not built yet.

The area of every primitive and test cell (bounding box) is in `build/area.csv`. The figures below are from `make` (`build/area.csv`) at the commit that added this table:

| Cell | Area (um2) |
|---|---|
| cc_pair | 187.148 |
| cc_pair_test | 247.416 |
| ring_test | 99.469 |
| taps_test | 23.66 |

## Own checks

| Check | Command | Fails when |
|---|---|---|
| centroid | `make check-centroid` | two gate-area centroids of a matched group differ by more than 5 nm in x or y |
| ring | `make check-rings` | a ring's Activ or Metal1 is not one polygon with exactly one hole, or a guarded device is not inside the hole |
| area | `make area-crosscheck` | `build/area.csv` and signoff's `CELL.area_um2` differ for a test cell |

The centroid check finds the devices of a group by their gate and drain nets together, through klayout.db's netlist extraction of the built GDS. Two planted faults, each a patch in `tests/faults/`, show that the checks catch what they guard: `aabb_pattern` turns the pair's ABBA into AABB, and `open_ring` leaves a gap in the ring.
