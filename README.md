# pawtile

pawtile is a Python library on klayout.db that draws matched analog layout for IHP SG13G2 in its 3.3 V devices (sg13_hv_nmos and sg13_hv_pmos). You describe a primitive once, as a placement of unit fingers and the nets between them. The tiler writes GDS from that description and the netlister writes SPICE and CDL from it, so the layout and the netlists that it is checked against come from the same source.

The unit finger is drawn by pawtile itself from the rule values in `pawtile/rules.py`, each of which carries its rule name from "SG13G2 Layout Rules". No PCell of the kit is placed or copied.

## Commands

On a fresh machine with the tools listed below, these two commands from the repository's root are all that you type:

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` (`build/gds`, `build/netlist`) and writes `build/area.csv` |
| `make check` | runs the tests, the centroid and ring checks, the sign-off (`signoff run signoff/comparator.toml`) and the area cross-check |

The first `make` makes a virtual environment in `.venv` and installs into it what the build and the tests import (klayout, numpy and pytest, from `pyproject.toml`), with pawtile itself in editable form. It does so again only when `pyproject.toml` changes. `.ci/run` installs make, patch and Python's venv module where they are missing, builds from source and calls `make check`, then prints `signoff/pending`.

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.10 or newer with its venv module, and access to PyPI for the first `make` | the library, the build, the tests and the own checks |
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS and extraction with Magic and netgen, the specification rows, the committed views and the planted faults |
| KLayout, Magic, netgen and ngspice on PATH, and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | what `signoff` runs |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/comparator.toml` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints. The kit's KLayout LVS deck is not run by the project, because signoff's LVS uses Magic and netgen. You can run it by hand on the CDL views (see Netlists).

## Describing a primitive

A `Cell` holds devices (model, finger width, length and nets), rows of fingers, wires and ports. A row is a sequence of fingers, each with its gate net and its two diffusion nets. The compiler shares the diffusion of two neighbouring fingers whose facing nets agree and breaks it where they differ. It then draws a Metal1 strap from every terminal to a Metal2 track of its net, with the gate tracks above the row and the diffusion tracks below it. Tracks that you name as balanced (the two gates of a pair, say) are drawn to the same length. A net that you name twice in a row's track order gets a track at both places, which is how the pair's gate and drain tracks are shielded by VDD and TAIL on both sides.

`compiler.compile_cell` plans and routes the rows once and sets each device's finger count. Every primitive compiles the cell that it returns. A cell that places others is compiled after its last device, row or instance is added. Both writers refuse a cell that is not compiled, or whose devices or rows were changed after compiling, because its row plans would no longer match its netlist.

The input pair of the comparator is made and written like this:

```python
from pawtile import primitives
from pawtile.netlister import write_cdl, write_spice
from pawtile.tiler import write_gds

pair = primitives.cc_pair(width=28000, length=1000, fingers=4)  # nm
write_gds(pair, "build/gds/cc_pair.gds")
write_spice(pair, "build/netlist/cc_pair.spice")
write_cdl(pair, "build/netlist/cc_pair.cdl")
```

A larger cell places primitives with `primitives.place`, which names each instance (X1, X2 and so on, or a name that you give) and maps its ports to nets. A matched group can name devices through instances, as `cc_pair_test` does with `["XPAIR/MA", "XPAIR/MB"]`.

Patterns return sequences of unit labels:

| Pattern | Sequence |
|---|---|
| `abba(2, 2)` | ABBA |
| `abba(4, 4)` | ABBAABBA |
| `interleave(2, 2)` | ABAB |
| `with_dummies(sequence)` | one dummy finger at each end |

`unit_fingers` turns a sequence into fingers in units of two, with the drain between the fingers of a unit and the source shared with the next unit. The compiler refuses an ABBA pattern with unequal units, an odd finger count where units of two are needed, a width or length off the 5 nm grid or below the rule minimum, and a net that no port or device names. It also refuses a ring or tap row that holds no contact or is of a kind other than p or n, a ring whose hole is inverted or narrower than Act.b, a port on a layer without a text layer, and a matched group that names a device that the cell lacks. Nothing is written in that case.

The routing sizes (strap and track widths, track pitch, ring margin and well spacing) are in `pawtile/sizes.py`. Each is derived from its rules or is a choice checked against the least value that its rules allow.

## Netlists

The netlister writes one subcircuit for each cell that holds devices, and repeats an instance rather than using m=. Two views are written from the same description:

| View | File | Device lines | Read by |
|---|---|---|---|
| SPICE | `netlist/CELL.spice` | `XMA DP INP TAIL BULK sg13_hv_pmos w=28u l=1u ng=4` | ngspice and signoff |
| CDL | `netlist/CELL.cdl` | `MMA DP INP TAIL BULK sg13_hv_pmos w=28u l=1u ng=4` | the kit's KLayout LVS deck |

In both, w is the device's total width. The kit's deck reads w and ignores ng. Both views are generated files, committed and held equal to a fresh build by signoff's `[[rebuilt]]` entries.

A subcircuit shows only the connections that its own layout makes, because the kit's deck compares cell by cell. A body that the cell's own layout does not tie is a port of its own, and the level that draws the ring or tap row connects it. `cc_pair` therefore has a BULK port, which `cc_pair_test` ties to VDD through its n+ ring. Validation refuses a body net that the cell also wires unless the cell, or a cell that it places, draws a tie to that net.

To run the kit's deck on a test cell by hand, with `$PYTHON_EXE` a Python that has the klayout module:

```sh
make
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/cc_pair_test.gds \
    --netlist=netlist/cc_pair_test.cdl --topcell=cc_pair_test --run_dir=build/klayout_lvs/cc_pair_test --run_mode=deep
grep "Netlists match" build/klayout_lvs/cc_pair_test/cc_pair_test.log
```

Use `--run_mode=deep` to compare cell by cell, because the default flat mode cannot see a connection that a subcircuit lacks. Note that `run_lvs.py` exits 0 on a mismatch, so read the log for "Congratulations! Netlists match." All three test cells matched, in deep and in flat mode, when these commands were run on a clean clone of commit 67dca65.

## Primitives

| Primitive | Cell | Test cell |
|---|---|---|
| common-centroid input pair with dummies | `cc_pair`: two sg13_hv_pmos of W/L = 28/1 um, four fingers each, DABBAD | `cc_pair_test`, inside an n+ ring on VDD |
| closed guard ring | `ring`: p+ on the substrate, or n+ in an NWell that the ring fills | `ring_test`, a PMOS in its n+ ring and an NMOS, both in a p+ ring on VSS |
| tap row | `taps`: substrate or well contacts at the least pitch | `taps_test`, an NMOS with a substrate tap row |

The primitives are in `pawtile/primitives.py` and the test cells in `pawtile/testcells.py`. Each test cell labels its ports on metal in its top cell. Its SPICE netlist is the schematic that signoff's LVS compares the layout with.

The ports of `cc_pair` are:

| Port | Net |
|---|---|
| INP, INN | gates of MA and MB |
| DP, DN | drains of MA and MB |
| TAIL | the common source, and both diffusions of each dummy |
| VDD | the gates of the dummies, and the Metal2 shield tracks |
| BULK | the bodies, in an NWell that the level above ties (unlabelled) |

A ring has one port, its net, and a tap row has one too. The pair is drawn in one row.

Because both gate tracks have the same length and the same neighbours, the two gates carry nearly the same wiring capacitance. In the extracted netlist of `cc_pair_test` from signoff's pex check (`build/signoff/comparator/netlists/cc_pair_test.spice`), the capacitors that touch INP add up to 8.74 fF and those that touch INN to 8.79 fF. These sums are from a run of `.ci/run` on a clean clone of commit 67dca65. The two-row form, mirrored in y for a centroid common in both directions, is not built yet.

The area of every cell that `make` writes (bounding box) is in `build/area.csv`. A ring or tap row drawn for a test cell is a cell of its own and has a row of its own. The figures below are all the rows of `build/area.csv` from the same run on commit 67dca65:

| Cell | Kind | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|---|
| cc_pair | primitive | 15.34 | 12.2 | 187.148 |
| cc_pair_test | test cell | 16.9 | 14.64 | 247.416 |
| cc_pair_test_ring | primitive | 16.9 | 14.64 | 247.416 |
| ring_test | test cell | 12.16 | 8.18 | 99.469 |
| ring_test_n | primitive | 3.74 | 3.2 | 11.968 |
| ring_test_nring | primitive | 5.86 | 5.64 | 33.05 |
| ring_test_p | primitive | 4.3 | 3.2 | 13.76 |
| ring_test_pring | primitive | 12.16 | 8.18 | 99.469 |
| taps_test | test cell | 6.5 | 3.64 | 23.66 |
| taps_test_n | primitive | 6.5 | 2.7 | 17.55 |
| taps_test_row | primitive | 6.36 | 0.84 | 5.342 |

## Own checks

| Check | Command | Fails when |
|---|---|---|
| centroid | `make check-centroid` | two gate-area centroids of a matched group differ by more than 5 nm in x or y |
| ring | `make check-rings` | a ring's Activ or Metal1 is not one polygon with exactly one hole, or a guarded gate is not inside the hole clear of its edge |
| area | `make area-crosscheck` | `build/area.csv` and signoff's `CELL.area_um2` differ for a cell, a cell is listed by only one of them, or a row of `build/area.csv` does not parse |

Both layout checks read the build description that `make` writes beside each GDS (`build/gds/CELL.json`, from `pawtile/description.py`). They fail when a GDS in the folder has no description, so no layout goes unchecked. The centroid check finds the devices of a group by their gate and drain nets together, through klayout.db's netlist extraction of the built GDS. It takes Activ outside pSD and NWell for an NMOS, so that poly across an n+ well tie is no transistor. Two planted faults, each a patch in `tests/faults/`, show that the checks catch what they guard: `aabb_pattern` turns the pair's ABBA into AABB, and `open_ring` leaves a gap in the ring.
