# pawtile

pawtile is a Python library on klayout.db that draws matched analog layout for IHP SG13G2 in its 3.3 V devices (sg13_hv_nmos and sg13_hv_pmos). You describe a primitive once, as a placement of unit fingers and the nets between them. The tiler writes GDS from that description and the netlister writes SPICE and CDL from it, so the layout and the netlists that it is checked against come from the same source.

The unit finger is drawn by pawtile itself from the rule values in `pawtile/rules.py`, each of which carries its rule name from "SG13G2 Layout Rules". No PCell of the kit is placed in a primitive or copied. The kit's PCells are placed only by `make baseline`, as a yardstick for the areas, in `build/baseline` (see PCell baseline).

## Commands

On a fresh machine with the tools listed below, these two commands from the repository's root are all that you type:

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` (`build/gds`, `build/netlist`) and writes `build/area.csv` |
| `make check` | runs the tests, the centroid, ring and own rules checks, the PCell baseline, the floorplan estimate, the sign-off (`signoff run signoff/comparator.toml`), the area cross-check, the pair symmetry check on the sign-off's extracted netlists, the latch bench, the delay bench and the comparator's t_p in every stress mode |

The first `make` makes a virtual environment in `.venv` and installs into it what the build and the tests import (klayout, numpy, matplotlib, pillow and pytest, from `pyproject.toml`), with pawtile itself in editable form. It does so again only when `pyproject.toml` changes. `.ci/run` installs make, patch and Python's venv module where they are missing, builds from source and calls `make check`, then prints `signoff/pending`.

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.11 or newer with its venv module (`python3` on PATH), and access to PyPI for the first `make` | the library, the build, the tests and the own checks. signoff runs the stress bench with `python3`, which needs only the standard library |
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS and extraction with Magic and netgen, the specification rows, the committed views and the planted faults |
| KLayout, Magic, netgen and ngspice on PATH, and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | what `signoff` runs |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/comparator.toml` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints. Signoff's LVS uses Magic and netgen. `make check-kit-lvs` runs the kit's KLayout LVS deck in deep mode on the one cell that signoff cannot judge (see Dense rows) and on the test cells of the compact primitives (`mirror_p_test`, `latch_test`, `starved_test` and `delay_test`), and you can run it by hand on the CDL views of the others (see Netlists).

## Describing a primitive

A `Cell` holds devices (model, finger width, length and nets), rows of fingers, wires and ports. A row is a sequence of fingers, each with its gate net and its two diffusion nets. The compiler shares the diffusion of two neighbouring fingers whose facing nets agree and breaks it where they differ. It then draws a Metal1 strap from every terminal to a Metal2 track of its net, with the gate lines from the gate contacts upward and the diffusion lines from the top of the row's own Activ downward (see Dense rows). Tracks that you name as balanced (the two gates of a pair, say) are drawn to the same length. A net that you name twice in a row's track order gets a track at both places, which is how a pair's tracks are shielded on both sides.

A row whose reflection about its middle swaps the two nets of a pair (ABBABAAB, say) names the pair in its track order as a tuple, `("DP", "DN")`. The compiler refuses the tuple unless reflecting the row maps every strap of one net onto a strap of the other. Where both nets have straps on both sides of the axis they take two lines, and the lines swap at the axis, so that the reflection maps one net's route onto the other's. A horizontal track cannot do that on one line, because it reflects onto itself. The swap is a short crossover at the axis. The net whose strap lies nearest the axis on the left takes the line nearer the row there, and jogs to the far line on Metal2 at the axis. The second net of the tuple climbs over it on Metal3. The lines beside the pair should be supply shields, and the compiler covers the crossover with Metal3 on them: over the whole crossover on the near side, and with the least Metal3 that Mn.d allows on the far side, which brings the two nets' capacitance together (see Pair symmetry). A crossover is not a mirror image of itself, so a third net whose strap runs past it couples to the climbing net and the jogging net unequally. Where that matters, name the pair twice in the track order with its nets in both orders (`("DP", "DN"), "VDD", ("DN", "DP")`), so that each net climbs once and the two crossovers cancel. A pair whose nets lie on one side of the axis each shares one line. A shield net that has no strap on that side of the row (VDD below `cc_pair`, say) is drawn across the row, and the primitive joins it.

A crossover gives the net that climbs about 0.05 fF more than its partner, so a pair that crosses once in a cell sits at the 0.05 fF limit of the latch's nodes. A row can instead keep a pair's halves apart: name it as `Apart("DP", "DN")` in the track order, and the two nets take two lines that do not cross. The first line carries DP left of the axis and DN right of it, the second DN left and DP right, so the reflection still maps one net onto the other and a third net sees no crossover. The cell then joins each net's halves with verticals beside the rows (`Router.join_mirrored` once in each order) and crosses the pair in another row. The latch crosses each of its node pairs in two rows, with the nets climbing in turn, and keeps them apart elsewhere (see Routing between rows and primitives).

A cell declares its pairs for the pair symmetry check with `Cell.pair(first, second, kind)`, which also maps each net onto the other, and `Cell.swap` maps two nets that are not compared. `Cell.supplies` names the supply nets.

`compiler.compile_cell` plans and routes the rows once and sets each device's finger count. Every primitive compiles the cell that it returns. A cell that places others is compiled after its last device, row or instance is added. Both writers refuse a cell that is not compiled, or whose devices or rows were changed after compiling, because its row plans would no longer match its netlist.

The input pair of the comparator is made and written like this:

```python
from pawtile import primitives
from pawtile.netlister import write_cdl, write_spice
from pawtile.tiler import write_gds

pair = primitives.cc_pair(width=28000, length=1000, fingers=8)  # nm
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
| `swapped(4, 4)` | ABBABAAB, which its reflection swaps |
| `swapped(8, 8)` | ABBAABBABAABBAAB |
| `interleave(2, 2)` | ABAB |
| `with_dummies(sequence)` | one dummy finger at each end |

`unit_fingers` turns a sequence into fingers in units of two, with the drain between the fingers of a unit and the source shared with the next unit. The compiler refuses an ABBA pattern with unequal units, an ABBABAAB pattern with a unit count that is not a multiple of 4, an odd finger count where units of two are needed, a width or length off the 5 nm grid or below the rule minimum, and a net that no port or device names. It also refuses a ring or tap row that holds no contact or is of a kind other than p or n, a ring whose hole is inverted or narrower than Act.b, a port on a layer without a text layer, and a matched group that names a device that the cell lacks. Nothing is written in that case.

Every length on the 5 nm grid is drawn. Where the length is an odd multiple of 5 nm (405 nm or 1005 nm, say), the gate contact and its Metal1 strap cannot sit exactly in the middle of the gate, so they are drawn 2.5 nm left of it in the left half of the row and 2.5 nm right of it in the right half, with at least Cnt.d of poly on either side. The row thus stays its own mirror image.

The fingers of a row share one model and one width, and their lengths may differ, as in `starved`, whose switch and current source of 0.45 um and 2 um share a diffusion. `compiler.stack` centres each row on the cell's axis, and `stack(..., aligned=True)` starts every row at the widest row's left edge, so that the stages of a chain line up as in `delay`.

The routing sizes (strap and track widths, track pitch, ring margin and well spacing) are in `pawtile/sizes.py`. Each is derived from its rules or is a choice checked against the least value that its rules allow.

### Dense rows

Tracks are 200 nm wide (Mn.a) at a pitch of 415 nm. The pitch is set by the space between two Via1 cuts of different nets in one column, 225 nm, which is 5 nm above V1.b, because signoff's Magic extraction merges cuts at exactly V1.b into one and shorts their nets (see below). Between two tracks that leaves 215 nm, against the 210 nm of Mn.b.

A row's diffusion straps are Metal1 columns and its gate contacts sit in one band, so the Metal2 tracks can run over the row. The first gate line runs over the middle of the gate contacts, with its Via1 cut on top of the contact, and the further gate lines follow one pitch apart upward. The first diffusion line lies one pitch below the first gate line, 190 nm under the top of the Activ, and the further diffusion lines follow downward, over the row's own Activ as long as it lasts and then in the channel below it. A track crosses the straps of other nets and drops a cut only on its own. A strap that ends on a cut beyond its contacts widens to a pad of 290 nm (V1.a with V1.c1 on both sides) and stops 10 nm past the cut, so that two rows can end straps on neighbouring lines of a channel. A strap shorter than M1.d allows is lengthened away from the row.

The nets that a track order leaves out follow the listed ones, and nets whose tracks do not overlap, with Mn.b between them, share one line (left-edge assignment). The NMOS row of `nand2`, for instance, carries VSS and Y on one line and X on another.

`compiler.stack` places rows from the bottom up, each as low as its shapes allow next to the shapes of the rows below. It routes a copy of each row and works out, for every pair of shapes on Metal1, Metal2, Metal3, Via1, Via2, GatPoly, Activ and Cont, the shifts that would bring them within their space, and it also keeps gate poly and gate contacts clear of the other row's Activ. Straps of one net may merge, and tracks and cuts of one net only where they coincide. A net that two neighbouring rows both leave out of their track orders goes outermost on each, and the rows share those lines, one track for both rows, where the shapes allow it. Shield lines in which both orders end alike are shared the same way. Where a PMOS row meets an NMOS row, the stack leaves room for the n ring as before.

These test cells hold the cases of the dense rows. Each is an NMOS cell between two substrate tap rows, in the whole sign-off run, and `tests/test_dense.py` with `tests/cases/dense_cases.py` checks what each draws:

| Test cell | Case | Drawn |
|---|---|---|
| `dense_fit_test` | every net fits over the row | three diffusion lines, all over 2 um fingers |
| `dense_channel_test` | more nets than fit | five diffusion lines over 1 um fingers, two over the Activ, one across its edge and two in the channel |
| `dense_narrow_test` | the narrowest finger (0.3 um) | three diffusion lines, the first still over the Activ and two in the channel |
| `dense_shared_test` | two stacked rows that share three nets | the gates A, B and C of the lower row are the diffusions of the upper row, and the three lines between the rows serve both |
| `dense_space_test` | a track next to a strap of another net at exactly the Via1 and Metal2 spaces | a gate track and a diffusion track of two rows placed by hand, their cuts in one column 220 nm apart and their tracks 210 nm apart |

`dense_narrow_test` does not draw what its case expected, that no track fits over a 0.3 um finger. Because the first gate line runs over the gate contacts, the first diffusion line falls 190 nm under the top of any Activ, so one track always lies over the row.

`dense_space_test` passes the kit's DRC deck and the kit's KLayout LVS deck in deep mode, but signoff's LVS finds G2 and E shorted. Magic's GDS input grows each Via1 cut by half of V1.b and shrinks it back to merge via arrays, so two cuts at exactly V1.b become one. Its lvs and pex rows stay in `signoff/pending` with a reason that starts with `tool:`, and `make check-kit-lvs` runs the kit's deck on it in `make check` in their place. Every other cell keeps 225 nm between cuts of different nets, which `tests/test_dense.py` checks on each test cell.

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

Use `--run_mode=deep` to compare cell by cell, because the default flat mode cannot see a connection that a subcircuit lacks. Note that `run_lvs.py` exits 0 on a mismatch, so read the log for "Congratulations! Netlists match." When these commands were run on all 42 test cells of a build of commit 93ba674, every one matched in deep mode, `dense_space_test` included, and each built CDL equalled the committed one. Flat mode was not run on that commit. In flat mode on commit 4656c6d, seven of its eleven test cells matched and four did not:

| Test cell | Flat mode |
|---|---|
| `mirror_p_test`, `mirror_n_test`, `latch_test` | the dummies whose gate, diffusions and body all lie on one net once the test cell ties its bodies (S and BULK on VDD or VSS) are missing from the extracted layout and present in the netlist |
| `tgate_test` | every device matches, but a transmission gate is the same seen from either end, so the deck pairs the layout's INP with the netlist's GP and reports the names as a port mismatch |

Neither is a wrong connection, and deep mode, which compares each primitive with its own subcircuit, matches all four.

## Primitives

| Primitive | Cell | Drawn as | Test cell |
|---|---|---|---|
| common-centroid input pair with dummies | `cc_pair` | two sg13_hv_pmos of W/L = 28/1 um, eight fingers each, DABBABAABD, whose reflection swaps DP and DN. ABBA (`pattern=patterns.abba`) draws 4, 8, 12 and so on, and declares no pair | `cc_pair_test`, inside an n+ ring on VDD |
| current mirror | `mirror` | a diode MA and an output MB at a ratio, with a dummy finger at each end of each row. In one row, a centred sequence of units of two fingers (BBBBABBBB for 1:8, ABBA for 2:2). In two rows (`rows=2`), one finger of each unit in each row, the lower row centred and the upper row its reflection, so the centroid is common in x and in y | `mirror_p_test`, the 1:8 tail in two rows of sg13_hv_pmos of 2/2 um a finger in an n+ ring on VDD, and `mirror_n_test`, a 2:2 sg13_hv_nmos mirror in one row in a p+ ring on VSS |
| cross-coupled latch | `latch` | a StrongARM latch: a clocked NMOS tail, an NMOS input pair, cross-coupled NMOS and PMOS pairs and four PMOS reset switches, in three rows. Each pair's row is swapped by its reflection, the tail's fingers end the input pair's row, and the reset switches end the PMOS pair's row | `latch_test`, with an n+ ring on VDD around its PMOS row and a p+ ring on VSS around all |
| transmission-gate switch | `tgate` | an NMOS on EN below a PMOS on ENB, each with an even finger count | `tgate_test`, the comparator's series switches from INP to GP and from INN to GN, drawn as mirror images |
| logic gates | `inv`, `nand2`, `nor2` | an NMOS row below a PMOS row, in thick-oxide devices | `inv_test`, `nand2_test` and `nor2_test`, each in two rings like `latch_test` |
| current-starved delay stage | `starved` | an inverter between an NMOS source on VBN and a PMOS source on VBP, in one NMOS and one PMOS row as tall as the logic gates | `starved_test`, in two rings |
| t_p delay | `delay` | three starved stages in a chain with their bias: an NMOS diode on IBIAS, an NMOS copy that draws the current out of a PMOS diode on VBP, and every stage's sources on IBIAS and VBP, in one NMOS and one PMOS row | `delay_test`, in two rings |
| closed guard ring | `ring` | p+ on the substrate, or n+ in an NWell that the ring fills | `ring_test`, a PMOS in its n+ ring and an NMOS, both in a p+ ring on VSS |
| tap row | `taps` | substrate or well contacts at the least pitch | `taps_test`, an NMOS with a substrate tap row |
| pair crossover | (the compiler) | a pair of lines that swap at a row's axis | `crossover_test`, an NMOS pair of 1/0.5 um fingers in DABBABAABD, whose gate and drain lines cross, in a p+ ring on VSS |

The primitives are in `pawtile/primitives.py` and the test cells in `pawtile/testcells.py`. Each test cell labels its ports on metal in its top cell. Its SPICE netlist is the schematic that signoff's LVS compares the layout with. Every primitive that holds devices leaves its bodies to the level above as ports of their own (BULK for a one-polarity cell, VPB and VNB for a cell of both), and the test cell ties them with its rings.

### Ports

| Primitive | Port | Net |
|---|---|---|
| `cc_pair` | INP, INN | gates of MA and MB |
| | DP, DN | drains of MA and MB |
| | TAIL | the common source, and both diffusions of each dummy |
| | VDD | the gates of the dummies, and the Metal2 shield tracks |
| `mirror` | IN | the diode's gate and drain, and the output's gate |
| | OUT | the output's drain |
| | S | the common source, and the gates and diffusions of the dummies |
| `latch` | INP, INN | the input pair's gates |
| | LP, LN | the latch nodes, high in reset. LP falls first when INP is above INN |
| | DIP, DIN | the input pair's drains, also reset to VDD |
| | CK | the tail and reset gates. The latch is reset while CK is low |
| | VDD, VSS | the supplies, and the dummies' gates |
| `tgate` | A, B | the two ends of the switch |
| | EN, ENB | the NMOS and PMOS gates |
| `inv`, `nand2`, `nor2` | A, B, Y | inputs and output |
| `starved` | A, Y | input and output |
| | VBN, VBP | the gates of the NMOS and PMOS current sources, from mirrors of the bias current |
| `delay` | IN, OUT | input of the first stage, and output of the third, the inverse of IN |
| | IBIAS | the NMOS diode's drain and gate, into which the bias current flows, and VBN of every stage |
| | VDD, VSS | the supplies |

A ring has one port, its net, and a tap row has one too. The pair is drawn in one row. The 1:8 mirror at 2/2 um a finger is 49.14 um long in one row and 28.23 um in two, where each row holds nine device fingers and two dummies and breaks its diffusion after the diode's finger, whose drain meets the next output finger.

### Sizes

Sizes are arguments in nm, as (finger width, length). The defaults are the ones that the test cells use:

| Primitive | Default sizes |
|---|---|
| `mirror` | 4/2 um a finger, units of two fingers, ratio 1:8, one row (the test cells use 2/2 um, and `mirror_p_test` two rows) |
| `latch` | input pair 1/0.5 um, cross-coupled pairs 0.5/0.5 um, reset switches 1/0.4 um, eight fingers a device in units of two, and a tail of four fingers of the input pair's size. The reset switches are drawn in fingers of the PMOS pair's width, so MR1 and MR2 take four fingers of 0.5/0.4 um and MR3 and MR4 two |
| `tgate` | NMOS 1/0.5 um and PMOS 2/0.5 um, two fingers each |
| `inv`, `nand2`, `nor2`, `starved`, `delay` | NMOS 1/0.45 um and PMOS 2/0.4 um, with the NMOS current sources and diodes of `starved` and `delay` at 1/2 um and the PMOS ones at 2/2 um |

The latch's lengths sit near the least that the kit allows (Gat.a3 and Gat.a4) because the latch must regenerate fast, and its offset is divided by the preamplifier's gain. A tgate with an odd finger count is refused, because each device must start and end on A. The latch refuses reset switches whose finger width is no whole multiple of the PMOS pair's. The pair is drawn in units of two fingers, and ABBA needs an even number of units of each device, so `cc_pair` refuses a finger count per device that is not a multiple of 4. ABBABAAB needs four units of each device, so it refuses any count but a multiple of 8. The latch keeps the total sizes of the first latch (input pair 8/0.5 um, cross-coupled pairs 4/0.5 um, tail 4/0.5 um), drawn in twice as many fingers of half the width.

### Routing between rows and primitives

Inside a primitive, the compiler draws each row's Metal2 tracks. `pawtile/router.py` joins the tracks of one net across rows with a Metal3 vertical and a Via2 on each track, stretching a track that does not reach the vertical. It refuses any wire that would come closer than the rule's space to a wire of another net (M1.b or Mn.b, and 225 nm between cuts, see Dense rows). Between primitives, it draws a Metal2 channel track at a given height and a Metal3 vertical from each port's track down or up to it.

In `cc_pair`, the gate lines and the drain lines of the pair swap at the axis, so each net sees the mirror image of what its partner sees, except inside the two crossovers. The two-row form of the pair, mirrored in y for a centroid common in both directions, is not built yet.

Two routes join nets that must match:

| Call | Draws |
|---|---|
| `Router.join_mirrored(first, second)` | the verticals of a pair of nets at mirrored places about an axis, optionally outside the rows so that each sees the mirror image of what its partner sees |
| `Router.route_mirrored((first, second), pins, axis, y, shield=...)` | the second net as the mirror image of the first, with equal straps, verticals and channel, and a shield track on each side of the channel |

`route_mirrored` refuses a pin whose image lies on no track of the second net, a route that comes within half a Metal2 space of the axis, and a shield that is not symmetric about the axis. `tgate_test` uses it for GP and GN, whose extracted capacitances are in the table below.

In the latch, every row that carries both nets of a pair is swapped by its reflection. DIP and DIN cross under the input pair and under the cross-coupled NMOS pair, and LP and LN above the NMOS pair and above the PMOS pair, each net climbing once, so that the two crossovers of a pair add up alike. INP and INN cross once, above the input pair, within their looser limit. Supply lines flank every crossover. In the other rows a pair keeps its halves apart (`Apart`), and mirrored verticals beside the NMOS rows join each net's halves, two on each side for each pair, with CK's beside them. The verticals may run over the ends of the PMOS row, which is wider than the NMOS rows, because only the reset switches' own nets need cuts there. `cc_pair` crosses DP and DN twice, because its TAIL strap at the axis runs under their crossover over the row's Activ, and a single crossover there coupled the climbing net more to TAIL. The supplies are joined at mirrored places at least 1.66 um from the axis. latch_test straps VDD and VSS to both sides of its rings, because a strap on one side alone ran beside the pair lines on that side and gave LP 0.4 fF more to VSS than LN.

The pair symmetry check gives these figures for the declared pairs of the test cells, in the run of `.ci/run` on a clean clone of commit 93ba674. Each total is the sum of the capacitors that touch the net in signoff's extracted netlist (`build/signoff/comparator/netlists/CELL.spice`), and the worst term is the largest difference between a coupling of the first net and the image's coupling of the second.

| Cell | Pair | Kind | First (fF) | Second (fF) | Total apart (fF) | Worst term apart (fF) |
|---|---|---|---|---|---|---|
| `latch_test` | DIP, DIN | latch_node | 25.389 | 25.401 | 0.011 | 0.006 (LN against LP) |
| `latch_test` | LP, LN | latch_node | 43.711 | 43.687 | 0.024 | 0.006 (DIN against DIP) |
| `latch_test` | INP, INN | latch_input | 7.961 | 8.030 | 0.069 | 0.005 (DIN against DIP) |
| `cc_pair_test` | DP, DN | latch_input | 16.904 | 16.927 | 0.023 | 0.000 |
| `cc_pair_test` | INP, INN | gate | 15.121 | 15.173 | 0.051 | 0.000 |
| `crossover_test` | GA, GB | latch_node | 7.616 | 7.665 | 0.049 | 0.000 |
| `crossover_test` | DA, DB | latch_node | 5.728 | 5.777 | 0.049 | 0.001 (S) |
| `tgate_test` | GP, GN | gate | 3.278 | 3.278 | 0.000 | 0.000 |

The junction area and perimeter of every pair agree to the last printed digit. The edge pairs of 8 fingers a device are drawn swapped too, and their pairs pass within the same limits. The first layout's latch_test had DIP and DIN 0.490 fF apart and LP and LN 0.123 fF, and its INP and INN coupled 0.045 and 0.106 fF to CK. The short covers on the far side were chosen from signoff's extraction of crossover_test in three trial builds made before commit a9fb7e1 and not kept. With no cover, the jogging gate net carried 0.092 fF more than the climbing one. With the near cover alone it carried 0.038 fF more, and with whole covers on both sides 0.100 fF less. The short far cover left it 0.013 fF less at the 600 nm pitch of those builds. At the dense pitch the two nets of `crossover_test` are 0.049 fF apart, 98% of their limit. Trial builds of the dense rows, not kept, gave 0.093 fF with a far cover of 1.2 um, 0.041 fF with a far cover of only 10 nm, and 0.026 fF with the least cover on the near side too, which left a coupling term at 0.0099 fF, so the covers stay as they were. Trial builds of the three-row latch, not kept, crossed each pair once: DIP and DIN were then 0.066 fF apart and LP and LN 0.068 fF, nearly all of it to VSS and VDD, and letting the other net climb under the input pair turned DIP's 0.066 fF deficit into a 0.052 fF excess. Crossing DIP and DIN a second time inside the input pair's own row instead brought them within 0.024 fF but added 1.75 um of height and about 6 fF to each node, so the second crossovers went under and above the cross-coupled NMOS row.

### Latch trip point

The latch bench (`make latch-bench`, which `make check` runs after the sign-off) finds the trip point of latch_test, the input difference at which LP starts to fall first, by a binary search of 15 decisions over plus and minus 60 mV. It runs the extracted netlist and the schematic at three input common modes, and the schematic again with 0.5 fF from DIP, DIN, LP or LN to VSS, which gives each node's sensitivity. `doc/latch_bench.rst` describes its testbench (CK rises in 350 ps, tt models at 27 C) and how to run one search by hand.

| Common mode | Extracted, first layout | Extracted, swapped rows | Extracted, dense rows | Extracted, three rows | Schematic | DIP and DIN | LP and LN |
|---|---|---|---|---|---|---|---|
| 1.0 V | +5.53 mV | -0.05 mV | +0.10 mV | +0.006 mV | +0.002 mV | +12.75 and -12.76 mV/fF | +7.32 and -7.33 mV/fF |
| 1.5 V | +10.50 mV | -0.08 mV | +0.22 mV | +0.031 mV | +0.002 mV | +21.83 and -21.83 mV/fF | +13.33 and -13.34 mV/fF |
| 2.0 V | +14.32 mV | -0.11 mV | +0.35 mV | +0.097 mV | +0.002 mV | +27.19 and -27.20 mV/fF | +18.60 and -18.60 mV/fF |

The first layout's column is from the bench on signoff's extraction of commit 43eeade. An earlier search of that netlist, with a clock edge that was not recorded, gave +5.07, +10.45 and +15.77 mV, so the bench agrees at 1.5 V and differs by 0.46 and 1.45 mV at 1.0 and 2.0 V, which the clock edge can explain. The swapped rows are from the run on commit 9c80455, the dense rows from the run of `.ci/run` on a clean clone of commit cc7b60f, and the three rows and the schematic from that on commit 93ba674. A positive trip point means that INP must lie above INN by that much. With a preamplifier gain of 4, the three-row latch adds at most about 0.025 mV of systematic offset at the comparator's input, against the 0.5 mV that the plan allows. LP and LN are less sensitive than DIP and DIN at every common mode, so they keep the limits of DIP and DIN. As a second opinion on the first layout, 21.94 mV/fF (its schematic's DIP sensitivity at 1.5 V) times the 0.490 fF between its DIP and DIN gives 10.75 mV, against the 10.50 mV that the bench found. Note that the trip point of a latch with unequal loads depends on how fast CK rises (see `doc/latch_bench.rst`).

### Delay

The delay bench (`make delay-bench`, which `make check` runs after the sign-off) measures `delay_test`, the three starved stages of `delay` with their bias mirrors, with 2.5 uA from a testbench source into IBIAS. It gives the delay from IN to OUT for a rising and a falling input at tt, ss_hot and ff_cold, divided by three for one stage, on signoff's extracted netlist and on the schematic. Two more starved stages in the testbench load OUT as the next stage would. Beside each figure it sets a hand estimate, the load capacitance times the swing to the next stage's switching point over the starved current, and it fails when an estimate lies outside 0.8 to 1.25 times the simulation. `doc/delay_bench.rst` describes the testbench and the estimate. From `make delay-bench` on commit 93ba674, in ns a stage:

| Netlist | Corner | Rising IN | Falling IN | Estimate, rising | Estimate, falling |
|---|---|---|---|---|---|
| extracted | tt | 8.426 | 8.355 | 8.096 | 8.113 |
| extracted | ss_hot | 8.219 | 8.079 | 8.159 | 8.118 |
| extracted | ff_cold | 8.774 | 8.739 | 8.189 | 8.237 |
| schematic | tt | 7.233 | 7.172 | 6.592 | 6.620 |
| schematic | ss_hot | 7.002 | 6.836 | 6.620 | 6.586 |
| schematic | ff_cold | 7.627 | 7.632 | 6.714 | 6.775 |

The schematic is within 5% of the 7.5, 7.2 and 8.0 ns that the plan gives for a stage. The extracted stage is 15% to 17% slower, from 3.6, 3.4 and 2.3 fF of wiring on Y1, Y2 and OUT. Each stage but the last starts on its supply, so that its output lies beside the next stage's input. With the first two stages sharing a supply diffusion instead, Y1 ran past both of their current sources and carried 5.9 fF. Three extracted stages take 26.3 ns at ff_cold, above the 22 to 24 ns of t_p that the plan's decision-time budget assumes, so the comparator's benches will have to trim the bias current or the stages.

### Areas

The area of every cell that `make` writes (bounding box) is in `build/area.csv`. A ring or tap row drawn for a test cell is a cell of its own and has a row of its own. The table below compares each primitive that holds devices before and after the dense rows. The figures before are from `make` on a clean clone of commit 9f9ff04, and those after from the run of `.ci/run` on a clean clone of commit cc7b60f.

| Primitive | Before (um) | Before (um2) | After (um) | After (um2) | Change |
|---|---|---|---|---|---|
| cc_pair | 26.64 x 9.3 | 247.8 | 26.38 x 5.73 | 151.2 | -39% |
| mirror_p | 49.14 x 5.4 | 265.4 | 49.14 x 3.4 | 167.1 | -37% |
| mirror_n | 24.78 x 5.4 | 133.8 | 24.78 x 3.12 | 77.3 | -42% |
| latch | 23.41 x 28.18 | 659.7 | 22.63 x 17.045 | 385.7 | -42% |
| tgate | 3.3 x 8.44 | 27.9 | 3.3 x 6.2 | 20.5 | -27% |
| inv | 2.32 x 8.44 | 19.6 | 2.32 x 6.2 | 14.4 | -27% |
| nand2 | 3.1 x 9.98 | 30.9 | 3.1 x 6.36 | 19.7 | -36% |
| nor2 | 3.1 x 9.98 | 30.9 | 3.1 x 6.36 | 19.7 | -36% |
| starved | 3.92 x 15.44 | 60.5 | 3.92 x 9.66 | 37.9 | -37% |
| crossover_test_row | 18.66 x 6.8 | 126.9 | 18.28 x 3.61 | 66.0 | -48% |

At that commit the latch, still in four rows, was 42% smaller. The widths barely change, because the rows are as long as before, and the heights fall by 27% to 47%. The test cells shrink less, because their rings, wells and tap rows keep their sizes:

| Test cell | Before (um2) | After (um2) |
|---|---|---|
| cc_pair_test | 341.399 | 227.017 |
| crossover_test | 174.216 | 105.505 |
| dense_channel_test | (new) | 61.960 |
| dense_fit_test | (new) | 34.785 |
| dense_narrow_test | (new) | 26.784 |
| dense_shared_test | (new) | 16.691 |
| dense_space_test | (new) | 15.947 |
| inv_test | 78.324 | 62.856 |
| latch_test | 906.777 | 572.217 |
| mirror_n_test | 184.498 | 120.414 |
| mirror_p_test | 397.488 | 282.906 |
| nand2_test | 98.928 | 71.424 |
| nor2_test | 98.928 | 72.118 |
| ring_test | 99.469 | 83.722 |
| starved_test | 153.984 | 106.343 |
| taps_test | 23.660 | 14.040 |
| tgate_test | 182.819 | 136.864 |

Each test cell's area is also signoff's `CELL.area_um2` from that run, which `make area-crosscheck` compares with `build/area.csv`.

### Compact primitives

Three primitives were then redrawn to fit the floorplan. The tail mirror is drawn in two rows, so that it no longer sets the width of the PMOS well, the latch in three rows, and the starved stage in two rows as tall as the logic gates, so that the delay and the decision logic can share one row. The figures before are from `make` on commit 387580d and those after from `make` on commit 93ba674.

| Primitive | Before (um) | Before (um2) | After (um) | After (um2) | Change |
|---|---|---|---|---|---|
| mirror_p | 49.14 x 3.4 | 167.1 | 28.23 x 6.13 | 173.1 | +4% |
| latch | 22.63 x 17.045 | 385.7 | 24.98 x 12.07 | 301.5 | -22% |
| starved | 3.92 x 9.66 | 37.9 | 4.7 x 6.2 | 29.1 | -23% |
| delay | (new) | | 17.18 x 6.36 | 109.3 | |

| Test cell | Before (um2) | After (um2) |
|---|---|---|
| mirror_p_test | 282.906 | 247.555 |
| latch_test | 572.217 | 457.865 |
| starved_test | 106.343 | 85.906 |
| delay_test | (new) | 202.120 |

The mirror is 57% as long as before and almost twice as tall, so its area stays about the same. It does not reach half its length, because each row keeps a dummy at each end and breaks its diffusion once. The latch is 10% wider than before, because its PMOS row now holds the twelve fingers of the reset switches beside the pair's sixteen, and 29% less tall. The starved stage is 6.2 um tall, as tall as `inv` and 0.16 um less than `nand2` and `nor2`, and `delay` is 6.36 um tall.

### Floorplan estimate

The comparator is not drawn yet, so `make floorplan` estimates its area from the primitives' bounding boxes in `build/area.csv`. It prints a table and writes it to `build/floorplan/floorplan.md`. The groups and their budgets are those of the architecture plan, section Floorplan, and the table `GROUPS` in `pawtile/floorplan.py` lists the primitives that each group holds. Where a group's devices are not drawn yet, a drawn primitive stands in for them and the group is marked as estimated:

| Group | Drawn primitives | Stand-ins |
|---|---|---|
| input pair | one `cc_pair` | |
| tail mirror | one `mirror_p`, in two rows | |
| loads | | two 2:2 `mirror_n`, one for the NMOS diodes and one for the cross-coupled pair |
| latch | one `latch` | |
| switches | four `tgate` (the series switches and the VCM ties) | a `tgate` for each single PMOS VDD tie |
| logic | one `delay` and the 39 gates of the comparator's reference schematic: DONEb, GATE_CTRL, RDY, DONE, the latch's two output inverters, three inverters after the delay for COMP_CLK, and the 30 gates of the switch logic | |

The block is as wide as its widest primitive. Each group is packed into shelves of that width, tallest instances first and left to right, with a new shelf wherever the next instance does not fit. A group's height is the sum of its shelves' heights, and its dead space is the block's width times that height less the area of its instances. Instances abut, with no space between them. The rings, wells, tap rows and channels are added as a band 15 um high across the block, the plan's figure. The total is compared with the plan's budget of about 2400 um2 and the specification's limit of 3000 um2. `make check` runs the estimate, and an estimate over the limit still exits 0, because it is a figure and not a check. `make floorplan` fails when `build/area.csv` is missing or has a row that does not parse, when a primitive of the table has no row in it, and when a row's area is not its width times its height.

From `make floorplan` on commit ac6afe3, where the logic group first took its gates from the reference schematic:

| Group | Drawn (um2) | Fitted height (um) | Fitted (um2) | Dead space (um2) | Budget (um2) |
|---|---|---|---|---|---|
| input pair | 151.2 | 5.730 | 161.8 | 10.6 | 150 |
| tail mirror | 173.0 | 6.130 | 173.0 | 0.0 | 210 |
| loads, estimated | 154.6 | 6.240 | 176.2 | 21.5 | 150 |
| latch | 301.5 | 12.070 | 340.7 | 39.2 | 200 |
| switches, estimated | 122.8 | 6.200 | 175.0 | 52.3 | 120 |
| logic | 750.2 | 31.480 | 888.7 | 138.5 | 350 |
| rings, taps, wells and channels | | 15.000 | 423.4 | | 800 |
| total | 1653.3 | 82.850 | 2338.9 | 262.1 | 2380 |

The block comes to 28.23 x 82.85 um, 2339 um2, within the plan's budget and the limit. The two-row tail mirror sets the width, and the latch and the pair fit it within 3.3 um. The logic is more than twice its budget. On commit 93ba674, before the reference schematic existed, the logic group counted 16 gates for the switch logic from its equations, and the estimate was 1989 um2 at a height of 70.45 um. The reference's switch logic has 30 gates, because each open state is sensed from both lines of its group and held back by two inverters, and COMP_CLK takes three inverters after the delay. Note that the band of rings counts only height. At this width the block is tall and narrow, so the rings and their spacing at its left and right sides matter too. latch_test's two rings add 2.05 um on each side of the latch, which at 82.85 um of height would add about 340 um2 and bring the estimate to about 2680 um2.

### PCell baseline

`make baseline` compares each primitive that holds devices with the kit's own PCells for the same devices. For every device in every row of the primitive it places one nmosHV or pmosHV from the kit's PCell library (SG13_dev), leaves them unrouted, checks them with the kit's DRC deck and compares the two bounding boxes. It depends on `make layouts`, and `make check` runs it after the own checks. It takes about 22 s on this machine, of which the deck takes about 19 s.

The script reads the primitives as the test cells build them, and their rows at run time, so you need not change it when a primitive is redrawn. You list the primitives in `PRIMITIVES` in `pawtile/baseline.py`. The run fails on a listed primitive that no test cell places and on a row of `build/area.csv` that differs from the primitive as built now. Each PCell gets the device's finger count in that row as ng, the finger width times that count as w, and the device's length as l. A device whose fingers lie in two rows gets a PCell in each, and a dummy finger, being a device of its own, gets a one-finger PCell. The PCells of a row are placed left to right in the order of each device's first finger there, and the rows from the bottom up in the primitive's order, aligned on the left. The script refuses an empty PCell, which is what the kit returns when its code fails on a parameter, and one whose gates differ in count, length or width from the device.

One ThickGateOx rectangle is drawn over each primitive's whole placement, as a designer would draw it over a block of 3.3 V devices. The rectangle is the bounding box of the PCells' own oxide, so it keeps their TGO.a and TGO.c enclosures, and a PCell that draws no oxide fails the run. The gaps between rows are therefore set without ThickGateOx. Every gap is measured between facing Activ edges and is the least that the deck accepts:

| Gap | Value | Rule |
|---|---|---|
| two PCells in a row, NMOS or PMOS | 0.21 um | Act.b |
| two NMOS rows, or two PMOS rows | 0.54 um | Gat.b, between the gate end caps (Gat.c) of the two rows |
| an NMOS row and a PMOS row, either way up | 1.24 um | NW.d1, from the NMOS Activ to the PMOS NWell, which reaches NW.c1 beyond its Activ |

The script works each gap out from how far the PCells' shapes reach beyond their Activ and from Act.b, Gat.b, Gat.d, M1.b, NW.d1, pSD.d and pSD.j1, taking the gates of two rows of one polarity as lined up. Where that leaves two NWell or pSD shapes closer than NW.b or pSD.b, it moves them apart to exactly that space, and it does the same for ThickGateOx within a row (TGO.e). With an oxide of its own on each PCell, TGO.e between the two rows' oxides would set the NMOS/PMOS gap to 2.00 um.

pmosHV draws its own NWell at NW.c1 around its Activ, so none is added, but the script would add one to a PMOS PCell without it. The kit's PCells draw each source and drain strap 0.16 um wide and as long as the finger, which is below M1.d for fingers under 0.5625 um (the latch's 0.5 um fingers, say). The script lengthens each such strap to 0.565 um, the least on the grid, because the deck's maximal rule set flags M1.d and has no switch for it alone. The added NWell, Metal1 and ThickGateOx count in the area and are listed in the output.

Both areas are the bounding box of every shape on every layer, which is how `pawtile/build.py` measures a cell for `build/area.csv`. NWell and ThickGateOx set the baseline's box, and the CSV names the layers at each side of both boxes.

The script writes every placement into `build/baseline/baseline.gds`, 20 um apart, and runs the deck once on it. `run_drc.py` runs the main deck's tables in two groups, because it names each report after its tables and one name for all would be too long for the file system. The maximal rule set (`sg13g2_maximal.drc`) runs in `klayout -b` with its switches set as `run_drc.py` sets them, because `run_drc.py` runs it only together with every table. The run fails on a marker, a missing or unreadable report, a deck or `klayout` that cannot be found, a run of over 600 s, and a rule that sets a gap but appears in none of the reports. Two groups of rules are left out with the deck's own switches, and the run prints why:

| Rules left out | Switch | Reason |
|---|---|---|
| latch-up (LU.a, LU.b and the rest of section 7.2.2) | `--table` for every table but latchup, and `latchUpRules=false` for the maximal rule set | neither the kit's MOS PCells nor a primitive draws a well or substrate tie, so every device would break LU.a and LU.b. The ties belong to the level above |
| global densities (AFil.g, GFil.g, M1.j and the like) | `--no_density` | they apply to a whole chip, which no primitive can meet alone |

| Output | Contents |
|---|---|
| `build/baseline/baseline.csv` | one row per primitive: its rows and their polarities, the PCells and how many are dummies, the NWell, Metal1 and ThickGateOx shapes added, the drawn and baseline width, height and area, the ratio drawn/baseline, each kind of gap with its value and rule, and the layers at each side of both boxes |
| `build/baseline/table.md` | the table below, with a first line that names `make baseline` and the commit |
| `build/baseline/baseline.gds` | the placements, which no block places and which are not committed |
| `build/baseline/drc/` | the deck's reports and logs |

These are the figures from `make baseline` in the run of `.ci/run` on a clean clone of commit 93ba674:

| Primitive | Rows | Kit PCells (dummies) | Drawn (um) | Drawn (um2) | Baseline (um) | Baseline (um2) | Drawn/baseline |
|---|---|---|---|---|---|---|---|
| cc_pair | 1 (p) | 4 (2) | 26.38 x 5.73 | 151.157 | 27.91 x 4.74 | 132.293 | 1.143 |
| mirror_p | 2 (p/p) | 8 (4) | 28.23 x 6.13 | 173.05 | 29.25 x 5.78 | 169.065 | 1.024 |
| mirror_n | 1 (n) | 4 (2) | 24.78 x 3.12 | 77.314 | 26.17 x 3.04 | 79.557 | 0.972 |
| latch | 3 (n/n/p) | 15 (4) | 24.98 x 12.07 | 301.509 | 27.53 x 4.92 | 135.448 | 2.226 |
| tgate | 2 (n/p) | 2 (0) | 3.3 x 6.2 | 20.46 | 3.3 x 5.38 | 17.754 | 1.152 |
| inv | 2 (n/p) | 2 (0) | 2.32 x 6.2 | 14.384 | 2.32 x 5.38 | 12.482 | 1.152 |
| nand2 | 2 (n/p) | 4 (0) | 3.1 x 6.36 | 19.716 | 3.61 x 5.38 | 19.422 | 1.015 |
| nor2 | 2 (n/p) | 4 (0) | 3.1 x 6.36 | 19.716 | 3.61 x 5.38 | 19.422 | 1.015 |
| starved | 2 (n/p) | 4 (0) | 4.7 x 6.2 | 29.14 | 5.21 x 5.38 | 28.03 | 1.040 |
| delay | 2 (n/p) | 15 (0) | 17.18 x 6.36 | 109.265 | 18.8 x 5.38 | 101.144 | 1.080 |

The project aims at a ratio of at most 1.3 for each primitive with its routing. Nine primitives are within it, and the latch, at 2.23, is not. It is 2.45 times as tall as its baseline, because its three rows carry 28 lines of Metal2, of which 4 lie over their Activ: the crossovers of its three pairs with a shield line on each side, the halves of the pairs kept apart, and CK and the supplies. The unrouted baseline has none of these, and the latch's pair-symmetry limits (0.01 fF a term, 0.05 fF in total) leave no shield to spare (see Routing between rows and primitives). It is also 9% narrower than its baseline, whose PMOS PCells cannot share the reset switches' VDD diffusion with the pair. `tgate` and `inv` stand at 1.15, because pawtile leaves room for an n ring between the NMOS and the PMOS row (2.24 um of Activ gap, against the baseline's 1.24 um). Note that the baseline is no lower bound on area. The PCells cannot share a diffusion, and pawtile shares one between neighbouring devices, which is why `mirror_n` comes out below 1.

`tests/test_baseline.py` checks the inv's devices against the rules by hand (1.67 x 2.04 um for the NMOS, 2.32 x 3.24 um for the PMOS and 2.32 x 5.38 um for the whole inv), and the gaps of a test cell of every kind (`tests/cases/baseline_cases.py`). It runs the deck on each gap closed by one 5 nm grid step, and on the Metal1 of M1.d one step short, and expects the deck to flag Act.b (section 5.5 of "SG13G2 Layout Rules"), Gat.b (5.8), NW.d1 (5.1) and M1.d (5.16), and to flag nothing on the same cells as placed. It also fails the script on a missing kit, library, PCell, deck or `klayout`, an empty or wrong PCell, a PCell without ThickGateOx, a missing or garbled `build/area.csv` or report, a time-out and a missing primitive, and runs the whole script on the inv.

### Edge sizes

A set of edge cells is built and checked with the test cells, so that a change to the compiler cannot break the extreme sizes unseen. Each is drawn as the pair inside its n+ ring on VDD (`edge_pair_*`), as a single PMOS row in its n+ ring on VDD (`edge_p_*`), or as a single NMOS row with a substrate tap row on VSS above and below it (`edge_n_*`). The sizes are the narrowest finger (0.3 um) at the least length, 40/4 um, and 40 um at the least length, each with 2 and 8 fingers (4 and 8 for the pair), and two lengths that are odd multiples of 5 nm (1.005 um, and the least length plus 5 nm) with 2 fingers (4 for the pair). W is the total width of one device.

| Cell | Model | W/L (um) | Fingers | Finger (um) | Size (um) | Area (um2) |
|---|---|---|---|---|---|---|
| `edge_pair_narrow_f4_test` | sg13_hv_pmos | 1.2/0.4 | 4 | 0.3 | 10.9 x 5.555 | 60.55 |
| `edge_pair_narrow_f8_test` | sg13_hv_pmos | 2.4/0.4 | 8 | 0.3 | 17.9 x 7.21 | 129.059 |
| `edge_p_narrow_f2_test` | sg13_hv_pmos | 0.6/0.4 | 2 | 0.3 | 4.66 x 3.66 | 17.056 |
| `edge_p_narrow_f8_test` | sg13_hv_pmos | 2.4/0.4 | 8 | 0.3 | 9.34 x 3.66 | 34.184 |
| `edge_n_narrow_f2_test` | sg13_hv_nmos | 0.6/0.45 | 2 | 0.3 | 2.64 x 3.1 | 8.184 |
| `edge_n_narrow_f8_test` | sg13_hv_nmos | 2.4/0.45 | 8 | 0.3 | 7.62 x 3.1 | 23.622 |
| `edge_pair_w40l4_f4_test` | sg13_hv_pmos | 40/4 | 4 | 10 | 46.9 x 14.41 | 675.829 |
| `edge_pair_w40l4_f8_test` | sg13_hv_pmos | 40/4 | 8 | 5 | 82.7 x 9.41 | 778.207 |
| `edge_p_w40l4_f2_test` | sg13_hv_pmos | 40/4 | 2 | 20 | 11.86 x 23.345 | 276.872 |
| `edge_p_w40l4_f8_test` | sg13_hv_pmos | 40/4 | 8 | 5 | 38.14 x 8.345 | 318.278 |
| `edge_n_w40l4_f2_test` | sg13_hv_nmos | 40/4 | 2 | 20 | 9.74 x 22.565 | 219.783 |
| `edge_n_w40l4_f8_test` | sg13_hv_nmos | 40/4 | 8 | 5 | 36.02 x 7.565 | 272.491 |
| `edge_pair_w40lmin_f4_test` | sg13_hv_pmos | 40/0.4 | 4 | 10 | 10.9 x 14.41 | 157.069 |
| `edge_pair_w40lmin_f8_test` | sg13_hv_pmos | 40/0.4 | 8 | 5 | 17.9 x 9.41 | 168.439 |
| `edge_p_w40lmin_f2_test` | sg13_hv_pmos | 40/0.4 | 2 | 20 | 4.66 x 23.345 | 108.788 |
| `edge_p_w40lmin_f8_test` | sg13_hv_pmos | 40/0.4 | 8 | 5 | 9.34 x 8.345 | 77.942 |
| `edge_n_w40lmin_f2_test` | sg13_hv_nmos | 40/0.45 | 2 | 20 | 2.64 x 22.565 | 59.572 |
| `edge_n_w40lmin_f8_test` | sg13_hv_nmos | 40/0.45 | 8 | 5 | 7.62 x 7.565 | 57.645 |
| `edge_pair_w2l1005_f4_test` | sg13_hv_pmos | 2/1.005 | 4 | 0.5 | 16.95 x 5.555 | 94.157 |
| `edge_p_w2l1005_f2_test` | sg13_hv_pmos | 2/1.005 | 2 | 1 | 5.87 x 4.345 | 25.505 |
| `edge_n_w2l1005_f2_test` | sg13_hv_nmos | 2/1.005 | 2 | 1 | 3.75 x 3.565 | 13.369 |
| `edge_pair_w2lmin5_f4_test` | sg13_hv_pmos | 2/0.405 | 4 | 0.5 | 10.95 x 5.555 | 60.827 |
| `edge_p_w2lmin5_f2_test` | sg13_hv_pmos | 2/0.405 | 2 | 1 | 4.67 x 4.345 | 20.291 |
| `edge_n_w2lmin5_f2_test` | sg13_hv_nmos | 2/0.455 | 2 | 1 | 2.65 x 3.565 | 9.447 |

The areas are from the run of `.ci/run` on a clean clone of commit cc7b60f, and `build/area.csv` holds the rows of their primitives and rings too. In the whole sign-off run every edge cell passes drc, lvs and pex. In `make check` the centroid check passes on every edge pair, the ring check on every edge ring, and the own rules check on every edge cell. The kit's KLayout LVS deck, run by hand in deep mode, matched all 24 edge cells built from the sources of commit cc7b60f.

A single tap row beside an NMOS keeps LU.b only while the fingers are short enough. With the row below the device, the far edge of the N+ area lies the finger width plus 0.48 um from it, so at most 19.52 um of finger passes (20.48 um at 20 um fingers), and the kit's deck does not flag it. Before the dense rows the tracks below the row added 1.7 um, and 18.3 um passed. The edge NMOS cells therefore have a tap row on each side, which puts every N+ point within 10.64 um of a tie at 20 um fingers. The one-sided form stays in the own rules tests, where it passes at 19.52 um and fails at 19.525 um and 20 um.

## Comparator

The comparator's schematic is `netlist/comparator_reference.spice`, written by hand in sg13_hv_nmos and sg13_hv_pmos. It places its own copies of the primitives' subcircuits (`cc_pair`, `mirror_p`, `latch`, `delay`, `tgate`, `inv`, `nand2`, `nor2`) at the sizes the layout will draw, with the preamplifier's loads, the switches of each gate node and the interlocked switch logic. `signoff/comparator.toml` lists it as the cell `comparator`, with this schematic and no layout yet. `doc/comparator.md` is its datasheet: ports, the timing that the SAR must keep, the three stress modes, the sizes, and the results with the runs that made them.

| Bench | Rows | What it measures |
|---|---|---|
| `benches/offset.sp` | `offset` (40 mismatch samples), `offset_corners`, `offset_common_mode` (stretch) | the trip point, by a binary search of ten decisions |
| `benches/noise.sp` | `noise` | the preamplifier's input-referred noise, with the latch in reset |
| `benches/tdec.sp` | `decision_time`, and the project's row `settling` | the time from CLK to the correct output at 1 mV, and the preamplifier's distance from its settled output when the latch starts |
| `benches/supply.sp` | `supply_current` | the mean VDD current at a 1 MHz clock, IBIAS included |
| `benches/kickback.sp` | `kickback`, `kickback_large_input` | the largest move of the difference of two floating 2 pF plates over a cycle, and the reconnection loss alpha |
| `benches/memory.sp` | `decision_memory` (stretch) | the move of the offset after a full-scale step of the opposite sign |
| `benches/switch_order.sp`, judged by `benches/switch_order.py` | the project's row `switch_order` | no two switches of one gate node carry more than 1 uA at once while EQ and RM change at and between the clock edges |
| `benches/removal_drift.sp` | the project's row `removal_drift` | the plates' common mode over ten removal-mode decisions on floating 2 pF plates |
| `benches/stress.py`, a command bench | `stress_idle`, `stress_equalize`, `stress_remove` | the second decision after a 1.65 V first step, at the trip point plus 1.25 mV, with the stress model of `benches/bti.toml` on the input devices |

`make delay-bias` measures t_p in each stress mode with and without a full-scale residue step, and `make pair-size` measures the noise at ss_hot and alpha against the input pair's width. Both are figures for the datasheet, not rows.

The behavioural 10-bit SAR (`benches/sar.py`) runs the same stress model in numpy, with the reconnection loss in modes 1 and 2. `make sar-inputs` measures its tables on the schematic (alpha against the residue, the tail voltage, t_p and the decision time), `make sar-study` writes `doc/sar_study.md` and the DNL plot `doc/sar_dnl.png`, and `make check` runs the loop again and fails when the report has changed. The datasheet's SAR study gives the results.

Every binding row but kickback is met on the schematic, and so are the project's own rows that the comparator's benches measure (`settling`, `memory_corners`, `switch_order` and `removal_drift`). Kickback is met at 1 mV in every mode and missed in modes 1 and 2 above about 30 mV of residue, because each reconnection takes alpha of the residue from the plates (see the datasheet, Reconnection loss). `pawtile:sar-mitigation` holds the same loss. The rows stay open in `signoff/pending` until the layout exists. The `/schematic` items hold the schematic to each row, so a miss on the schematic fails CI, except for `kickback_large_input/schematic`, which is open in `signoff/pending` too. Four planted faults guard the comparator's rows: `tie_from_gate_ctrl` must fail `switch_order`, `no_vcm_phase` must fail `removal_drift`, `half_input`, one input device with half its fingers, must fail `offset`, and `open_eq_switch`, GP's VCM tie cut, must fail `stress_equalize`.

## Own checks

| Check | Command | Fails when |
|---|---|---|
| centroid | `make check-centroid` | two gate-area centroids of a matched group differ by more than 5 nm in x or y |
| ring | `make check-rings` | a ring's Activ or Metal1 is not one polygon with exactly one hole, or a guarded gate is not inside the hole clear of its edge |
| own rules | `make check-own-rules` | a layout breaks LU.b (N+ Activ outside NWell more than 20 um from a substrate tie) or one of the wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR, or cannot be read |
| area | `make area-crosscheck` | `build/area.csv` and signoff's `CELL.area_um2` differ for a cell, a cell is listed by only one of them, or a row of `build/area.csv` does not parse |
| kit LVS | `make check-kit-lvs` | the kit's KLayout LVS deck, in deep mode, does not print its match line for `dense_space_test`, or cannot run |
| pair symmetry | `make check-symmetry` | the extracted capacitances or junction sums of the two nets of a declared pair differ by more than the limits below, and no row of `signoff/pending` covers the pair |

Both layout checks read the build description that `make` writes beside each GDS (`build/gds/CELL.json`, from `pawtile/description.py`). They fail when a GDS in the folder has no description, so no layout goes unchecked. The centroid check finds the devices of a group by their gate and drain nets together, through klayout.db's netlist extraction of the built GDS. It takes Activ outside pSD and NWell for an NMOS, so that poly across an n+ well tie is no transistor. Four planted faults, each a patch in `tests/faults/` that signoff's faults check applies to a copy, show that the checks catch what they guard: `aabb_pattern` turns the first ABBA of every input pair into AABB, `abab_mirror` draws the NMOS mirror of `mirror_n_test` as ABAB, `open_ring` leaves a gap in the ring, and `far_taps` moves the tap row of `taps_test` 20 um away from its NMOS, which the own rules check must fail as LU.b.

The own rules check measures two of the kit's rules that the project holds itself to, on every GDS file in `build/gds`, flattened from its one top cell. For LU.b it takes N+ area as Activ outside pSD and NWell, and a substrate tie as Activ inside pSD and outside NWell that holds a contact. It grows the ties by discs of growing radius until they cover every N+ area, and prints the least radius that does, which is exact along x and y and at most 3 nm too large elsewhere. For the wide-line rules, the wide part of a metal polygon is what remains after shrinking and growing it by half the rule's width. Rays cast outward from its edges find the spaces to other polygons of the layer below the rule's space, and a continuous run of such spaces longer than the rule's run fails.

| Rule | Layers | Applies to lines wider than | Over a parallel run above | Least space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| Mn.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

The check leaves out notches within one polygon, corner-to-corner spaces, which have no run, and non-Manhattan metal, which fails the layout instead. Its tests in `tests/test_own_rules.py` draw small layouts (`tests/cases/own_rules_cases.py`) exactly at each limit, which pass, and one 5 nm grid step past it, which fail, with the distances known from the drawing. A missing, unreadable or empty input fails too. No layout of the build has a wide line yet, so only LU.b measures anything there. The worst LU.b distance in the build is 10.64 um, in `edge_n_w40l4_f2_test` and `edge_n_w40lmin_f2_test`, from the run on commit cc7b60f (13.52 um in `latch_test` on commit 9c80455, before the dense rows).

### Pair symmetry

A cell declares its differential pairs with `Cell.pair`, and the build description lists them on the top cell's ports with the net map under which the layout's reflection swaps the two halves and the supply nets. The pair symmetry check reads the netlist that signoff's pex check extracts for the cell (`build/signoff/comparator/netlists/CELL.spice`), so you run `make check-symmetry` after the sign-off. For each pair it compares three things:

- The total capacitance on each net. The capacitor between the two nets and those to supplies count in it.
- Each coupling of the first net to a third net, against the coupling of the second net to that net's image under the map. Couplings to supplies and to the substrate node of `Rsubstrate` count only in the totals.
- The junction area (ad on the devices whose drain is on the net, plus as on those whose source is) and the junction perimeter (pd and ps likewise). Magic names drain and source of a symmetric device as it finds them, so area and perimeter are compared as sums, not ad against ad. They may differ by one unit of the last digit that the extraction prints, taken from the coarsest value in the two sums.

| Kind | Pairs | Total | Each coupling term |
|---|---|---|---|
| latch_node | DIP and DIN, LP and LN of the latch | 0.05 fF | 0.01 fF |
| latch_input | INP and INN of the latch, DP and DN of `cc_pair` | 0.1 fF | 0.01 fF |
| gate | INP and INN of `cc_pair`, GP and GN of `tgate_test` | 0.5 fF | 0.25 fF |

A difference exactly at a limit passes. The check prints one line per pair, named `CELL:FIRST/SECOND`, with both totals, the worst coupling term and the worst junction sum, and ends in one of these lines:

| Last line | Exit code | Meaning |
|---|---|---|
| `pair symmetry check passed: N pairs` | 0 | every pair is within its limits and `signoff/pending` holds no row of this check |
| `pair symmetry check open: K of N pairs fail, all listed in signoff/pending` | 0 | every failing pair is covered by a pending row, and every such row covers a failing pair |
| `pair symmetry check failed: ...` | 1 | a failing pair is not covered, a pending row covers nothing that fails, or the check cannot run |

A pending row of this check is `pawtile:pair-symmetry`, `pawtile:pair-symmetry:CELL` or `pawtile:pair-symmetry:CELL:FIRST/SECOND`, followed by its reason in three words or more, and `*` matches any text in the cell and in the pair. A row under which nothing fails must be removed. The check also fails on a missing netlist or netlist folder, a netlist line that it does not read, a pair or map entry that names no port of the cell, a pair net that the netlist lacks, an unknown kind, and a build in which no description declares a pair. Its tests in `tests/test_symmetry.py` hold each limit exactly and fail 0.001 fF or one last digit past it, and compare the check's figures on a small extracted netlist with sums worked out by hand.
