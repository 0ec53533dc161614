# wolay

wolay builds standard cells for SkyWater SKY130 from pull-down expressions. A cell is written
as one or more stages, each a static CMOS gate whose output is the complement of its pull-down
expression, for example `stage Y {A1*A2+B1}`. wolay reads AND as series and OR as parallel,
builds the nMOS network, takes the pMOS network as its structural dual, sizes every device by
the series rule W = N x Wref, finds one Euler order of the gates that suits both rows, and
places, routes, paints and labels the cell through Magic's Tcl interface with the sky130A tech
file. A separate Tcl path writes the schematic from the same description, so that LVS compares
two independent readings of it.

The library is meant for wave-dynamic differential logic (WDDL) work: a static single-rail set
first, then the dual-rail WDDL gates, then the template cells that OpenROAD needs. The design
is described in the architecture document of the project's shared folder, and the findings of
its reviews are kept in `doc/design_review.rst`.

## Using it

| Command | What it does |
|---|---|
| `make` | builds every cell in `cells/` into `build/` (schematic, .mag, GDS and LEF), extracts the kit pairs of the dual-rail bench, characterises the cells, writes the Liberty and the Verilog and routes the block, which leaves the tree ready for `signoff run signoff/wolay.toml` |
| `make cells` | the layouts and schematics alone |
| `make kit` | extracts the kit cells that the dual-rail bench runs beside ours into `build/kit` |
| `make char` | extracts the cells and characterises both corners side by side into `build/char` |
| `make lib` | writes `build/lib/wolay__CORNER.lib` from the characterisation |
| `make verilog` | writes `build/verilog/CELL.v` from the committed `views/lib/wolay__tt_025C_1v80.lib` |
| `make block` | places and routes the keyadd block into `build/block` with OpenROAD-flow-scripts |
| `make test` | a rebuild from source, extraction, characterisation, the block, the unit tests, `signoff run signoff/wolay.toml`, then the open items |
| `make views` | copies the built LEF and Liberty into `views/`, then writes the Verilog from the new Liberty into `views/verilog`; these committed views are what signoff compares with a fresh build |
| `make wref` | reruns the reference-width sweep and rewrites `wolay/wref.tcl` |
| `make truth-deck` | rewrites the truth-table bench `benches/truth/truth.sp` from `tests/cases/truth` |
| `make static-deck` | rewrites the static-current bench `benches/static/static.sp` from `cells/` |
| `make count` | extracts every cell and prints the device-count bench's figures |

`make test` ends with the sign-off verdict and then a line `tests: N passed, N failed`. CI
runs `.ci/run`, which installs what is missing and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 with the sky130A tech file (`$PDK_ROOT/sky130A`) | painting, GDS and LEF |
| tclsh 8.6 with tcltest | the synthesiser, the schematic path and the unit tests |
| ngspice | the reference-width sweep and the benches |
| Python 3 with the klayout module | reading the written GDS in `tests/gds.test` |
| netgen | LVS, run by signoff |
| OpenSTA (`sta`), Yosys, Icarus Verilog | reading the Liberty and the Verilog in the unit tests and in signoff, and the block's testbench |
| OpenROAD-flow-scripts (`$FLOW_HOME`) | placing and routing the block |
| `signoff` | the project's sign-off, installed on the machine |

`signoff run` judges DRC, abutment, LVS, extraction, LEF, originality, the rebuilt views and our
benches. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending` with its reason, which CI accepts
while the library is incomplete. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI. The Magic and
ngspice versions and the kit are those of the chip machine, and no registry serves them, so
`.ci/run` stops with a message where one is missing.

## Template

| Item | Value |
|---|---|
| Cell height | 4.08 um, 12 met1 tracks at 0.34 um |
| Site | `wolay_site`, 0.46 x 4.08 um, its own (cells do not abut sky130_fd_sc_hd) |
| Rails | met1, 0.48 um, centred on the bottom (VGND) and top (VPWR) edges |
| Pins | li1, each crossed by a met1 track; an output's met1 belongs to its pin too |
| Devices | nfet_01v8_lvt and pfet_01v8, L = 0.15 um |
| Wref,n | 0.42 um, the least nfet_01v8_lvt width |
| Wref,p | 1.475 um, from the sweep below |
| Largest finger | 1.475 um in the p row, 0.92 um in the n row |

Every dimension is in `wolay/rules.tcl`, each with the kit rule or template choice it comes
from. Gates sit on site centres and diffusion contacts on site edges. Gate contacts alternate
between two pad levels in the channel, because neighbouring poly pads would otherwise be closer
than poly.2. Non-rail nets are joined by met1 straps over the rows, and the output's two
straps meet in a met1 riser one half-site right of the last contact column.

## Folding and placement

A device wider than its row's largest finger is split into the least number of equal fingers
that fit, each on the 0.005 um grid and no narrower than 0.42 um. Every device has its own
count, so W = N x Wref holds exactly. aoi21_1's pMOS are 2.95 um and take two fingers each,
while its B1 nMOS (0.42 um) keeps one. A literal spans as many columns as its wider device has
fingers, and in the other row the extra columns are empty: they carry diffusion but no gate,
and the finger's poly ends at its pad bar in the channel. All fingers of a literal are joined
by one poly bar at the literal's pad level.

Two gates of unequal width must not share a contact, because the diffusion step would sit
closer to the wider gate than poly.7 allows. An empty column or a diffusion break must lie
between them. Each literal's empty columns go to whichever side separates it from a wider
neighbour, and where that is not enough a spacer column with no gate is added.

Every literal order is tried. Each row's trail is found by dynamic programming over the net
where each device's fingers end (an even count returns to its start net, an odd count
crosses). The order with the fewest diffusion breaks wins, then the fewest spacer columns,
then the fewest output contacts, then the fewest inner nets that need a strap, and then the
lexically first. The strap criterion is ours, added before the lexical tie-break, because
every strap adds met1 and capacitance to an inner net.

A net left in several pieces, such as the inner node of a folded series stack, is strapped in
met1 so that the fingers of one device are true parallel devices. Straps that share a level
must not overlap, and the output takes the innermost level of each row, so that its riser
crosses no other strap. A strap's mcon lands on contact li1, which can reach only li.3 short of
the nearest gate pad level. That leaves two strap levels over the n row and four over the p
row, and an order whose straps need more is refused. A three-high nMOS stack folded in two
(nand3, `A*B*C`) leaves its two inner nets and the output in overlapping pieces in every
order, so it needs a third n-row level and cannot be built yet (see signoff/pending).

## Multi-stage and template cells

A cell may hold several stages, and they are placed left to right in the order given
(a WDDL cell's halves are mirrored instead, as described below).
A stage output that a later stage reads is an internal net (buf_2's X_n), and every other
stage output is a port. Neighbouring stages share a rail contact where the left stage ends
on VGND and VPWR and the right one starts there, with an empty column or a spacer between
gates of unequal width as inside a stage. Where they cannot share, a break of two columns
parts them. Each stage output has its own met1 riser between its two rows. The last stage's
sits right of it, and every other stage's in the break after it, from where the net runs
in met1 along its consumer's pad track to the consumer's gate pad. The first stage's
riser goes to its left instead when that route crosses no input pad at its level, which
saves the break. buf_2 is laid out that way:

| Column | 0 | 1 | 2 |
|---|---|---|---|
| Literal | A (stage X_n) | X_n (stage X, drive 2) | X_n |
| p row | 1.475 um gate | 1.475 um gate | 1.475 um gate |
| n row | 0.42 um gate | empty | 0.84 um gate |
| Positions 0 to 3, p row | X_n, VPWR, X, VPWR | | |
| Positions 0 to 3, n row | X_n, VGND, VGND, X | | |

A first stage with two literals (and2_1's `t = !(A*B)`) keeps its riser on the right in a
break, because a route to the left of it would cross an input pad at each level.
`tests/stages.test` places such two- and three-stage descriptions.

conb_1 is a template cell, since no expression gives it. A diode-connected nMOS holds the
gate of a pMOS low (net hold), the pMOS drives HI, and HI holds on an nMOS that drives LO,
with no resistor. The layout path draws it from the same painting helpers as the logic
cells, and the schematic path writes its three devices from its own template list. Its
bench `tie` (benches/tie) starts HI, LO and hold at every combination of 0 and VDD and
counts the starts from which HI is not above 90% and LO not below 10% of VDD 1 ns later
(row tie_conb_1, at most 0). Every node of conb_1 then sits at a rail, so its supply
current is only what gmin passes, about 1e-8 nA, which the static bench prints as it is.

## WDDL cells

A WDDL cell is two single-rail halves that share no internal net: the true half computes the
function on the true rails, and the false half its dual on the false rails. In precharge every
input rail is low, so both first stages sit high and both outputs low. In evaluation one rail
of each input pair rises, and exactly one output rail follows.

```tcl
cell wddl_and2_1 {
    stage t {A_T*B_T}
    stage Y_T {t}
    stage f {A_F+B_F}
    stage Y_F {f}
}
```

The back end finds the halves by following the internal nets from stage to stage. Where there
are two chains, each ending in one output port and sharing no input, the cell is mirrored:
the first half is placed reversed with each riser on its left, and the second half in order
with each riser on its right, so the order is Y_T, t, f, Y_F. Each internal net's riser then
stands on the side of the stage that reads it, and the two output inverters sit at the two
ends of the cell with their risers on the outer sides. The output stages put their drains
beside their risers, and in the second half the empty columns of a folded literal go to the
left, so the two ends are mirror images at any drive. Where t and f cannot share a rail
contact (a folded NOR's p row starts on its inner net), a break of two columns parts them.

| Cell | t | f | Width (um) | Area (um2) | Kit pair | Their summed area (um2) |
|---|---|---|---|---|---|---|
| wddl_and2_1 | `A_T*B_T` | `A_F+B_F` | 7.36 (16 sites) | 30.03 | and2_1 + or2_1 | 12.51 |
| wddl_and2_2 | `A_T*B_T`, outputs at drive 2 | `A_F+B_F` | 8.28 (18 sites) | 33.78 | and2_2 + or2_2 | 13.76 |
| wddl_ao21_1 | `A1_T*A2_T+B1_T` | `(A1_F+A2_F)*B1_F` | 10.58 (23 sites) | 43.17 | a21o_1 + o21a_1 | 15.01 |

Every cell is placed Y_T, t, f, Y_F. The widths and areas are signoff's `CELL.area_um2` figures
from `signoff run signoff/wolay.toml --only drc,lvs,pex,lef,original,abutment` on the commit
that added the cells. Our cells are 2.2 to 2.9 times the area of the kit pair, for the reasons
given for the complex gates below and because each half carries its own output inverter and
riser break.
`tests/stages.test` places the three cells and prints the site of each riser (wddl_and2_1:
Y_T 0, t 3, f 12, Y_F 15). In the extracted wddl_and2_1 (`build/extracted/wddl_and2_1.spice`
after `signoff extract`), Y_T and Y_F couple alike to the supplies (0.224 fF each to VNB,
0.183 fF each to VPWR), and differ by the wiring inside each half (0.164 fF to t against
0.153 fF to f). The dual-rail bench of step 3b will sum and compare them.

Each rail's delay is the Liberty table entry at the grid point nearest 100 ps and 10 fF
(0.1223 ns and 9.4 fF, or 7 fF for wddl_and2_2, whose loads are doubled), beside the kit cell
that computes the same rail, interpolated at the same point. The true rail is compared with
and2_1, and2_2 or a21o_1 and the false rail with or2_1, or2_2 or o21a_1, pin for pin (A_T
with the and gate's A, A_F with the or gate's A).

| Corner | Cell | Rail | Pin | Delay rise / fall (ps) | Kit cell | Its delay rise / fall (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | wddl_and2_1 | Y_T | A_T | 109.3 / 139.5 | and2_1 | 182.0 / 196.4 |
| tt_025C_1v80 | wddl_and2_1 | Y_T | B_T | 108.7 / 147.8 | and2_1 | 182.4 / 216.0 |
| tt_025C_1v80 | wddl_and2_1 | Y_F | A_F | 131.5 / 137.7 | or2_1 | 159.1 / 287.8 |
| tt_025C_1v80 | wddl_and2_1 | Y_F | B_F | 161.1 / 155.6 | or2_1 | 156.4 / 270.4 |
| tt_025C_1v80 | wddl_and2_2 | Y_T | A_T | 98.7 / 122.7 | and2_2 | 169.3 / 211.3 |
| tt_025C_1v80 | wddl_and2_2 | Y_T | B_T | 96.4 / 129.8 | and2_2 | 169.2 / 232.9 |
| tt_025C_1v80 | wddl_and2_2 | Y_F | A_F | 121.8 / 118.6 | or2_2 | 140.9 / 335.9 |
| tt_025C_1v80 | wddl_and2_2 | Y_F | B_F | 149.4 / 134.7 | or2_2 | 139.1 / 316.5 |
| tt_025C_1v80 | wddl_ao21_1 | Y_T | A1_T | 128.2 / 150.0 | a21o_1 | 164.1 / 212.6 |
| tt_025C_1v80 | wddl_ao21_1 | Y_T | A2_T | 127.1 / 159.7 | a21o_1 | 167.0 / 233.4 |
| tt_025C_1v80 | wddl_ao21_1 | Y_T | B1_T | 195.6 / 178.4 | a21o_1 | 136.8 / 209.7 |
| tt_025C_1v80 | wddl_ao21_1 | Y_F | A1_F | 128.5 / 152.7 | o21a_1 | 180.5 / 241.2 |
| tt_025C_1v80 | wddl_ao21_1 | Y_F | A2_F | 151.0 / 168.1 | o21a_1 | 164.9 / 226.8 |
| tt_025C_1v80 | wddl_ao21_1 | Y_F | B1_F | 152.3 / 184.7 | o21a_1 | 176.9 / 164.7 |
| ss_100C_1v60 | wddl_and2_1 | Y_T | A_T | 157.9 / 193.5 | and2_1 | 312.2 / 354.7 |
| ss_100C_1v60 | wddl_and2_1 | Y_T | B_T | 158.3 / 202.9 | and2_1 | 321.1 / 395.2 |
| ss_100C_1v60 | wddl_and2_1 | Y_F | A_F | 186.6 / 196.0 | or2_1 | 254.5 / 588.3 |
| ss_100C_1v60 | wddl_and2_1 | Y_F | B_F | 234.5 / 219.4 | or2_1 | 251.0 / 550.7 |
| ss_100C_1v60 | wddl_and2_2 | Y_T | A_T | 143.1 / 157.4 | and2_2 | 304.2 / 399.1 |
| ss_100C_1v60 | wddl_and2_2 | Y_T | B_T | 142.9 / 165.8 | and2_2 | 312.1 / 444.8 |
| ss_100C_1v60 | wddl_and2_2 | Y_F | A_F | 174.7 / 156.7 | or2_2 | 225.9 / 719.2 |
| ss_100C_1v60 | wddl_and2_2 | Y_F | B_F | 221.3 / 178.8 | or2_2 | 224.0 / 677.2 |
| ss_100C_1v60 | wddl_ao21_1 | Y_T | A1_T | 183.5 / 212.2 | a21o_1 | 287.9 / 360.7 |
| ss_100C_1v60 | wddl_ao21_1 | Y_T | A2_T | 186.0 / 224.1 | a21o_1 | 296.9 / 391.2 |
| ss_100C_1v60 | wddl_ao21_1 | Y_T | B1_T | 293.9 / 250.7 | a21o_1 | 223.1 / 351.0 |
| ss_100C_1v60 | wddl_ao21_1 | Y_F | A1_F | 183.8 / 215.8 | o21a_1 | 326.9 / 415.8 |
| ss_100C_1v60 | wddl_ao21_1 | Y_F | A2_F | 217.9 / 237.8 | o21a_1 | 295.3 / 388.4 |
| ss_100C_1v60 | wddl_ao21_1 | Y_F | B1_F | 226.6 / 259.4 | o21a_1 | 312.1 / 269.5 |

Our figures are the entries of the Liberty made by `make char` and `make lib` on the commit
that starts every edge from an operating point of its own (design review K3), and the kit's
come from `tclsh char/compare.tcl KIT KIT 0.1223 0.0094
sky130_fd_sc_hd__and2_1:sky130_fd_sc_hd__and2_1:X ...` with KIT the kit's sky130_fd_sc_hd
Liberty of the corner (0.007 for and2_2 and or2_2). Our rails are faster on
most arcs because each output inverter's pMOS is a full Wref,p (1.475 um) and every stage is
sized to the reference inverter's strength. Ours is slower on four entries at tt (the
rising delays of B_F in both and2 cells and of B1_T, and the falling delay of B1_F) and on
one at ss (B1_T rising). B_F and B1_T each pull their first stage down through one 0.42 um
nMOS, and every entry holds the slowest of its arc's side states.

### Inputs shared by two stages

In wddl_pre_1 both D and PRE reach two stages, and in wddl_xor2_1 each of the four input rails
reaches a gate in t and in f (AO22 on each rail). A met1 riser runs from the n-row strap to the
p-row strap with only m1.2 to each rail, so nothing crosses it. Such cells are not mirrored.
The back end tries every order of their stages with every join side, narrowest first, and
keeps the first that routes:

- An output whose one contact in each row sits beside its join is joined in li1 in the break
  or the margin, which leaves met1 free over it (both inverters of wddl_xor2_1, wddl_pre_1's
  D_n).
- Every other output takes a strap level in each row, so its riser can be short and let nets
  pass above or below it.
- Each shared input and each internal net takes one met1 track, with a jog and an mcon at
  every pad, and the search keeps m1.2 between nets, rails and straps.

```tcl
cell wddl_xor2_1 {
    stage t {A_T*B_F+A_F*B_T}
    stage Y_T {t}
    stage f {A_T*B_T+A_F*B_F}
    stage Y_F {f}
}
```

| Cell | Order (join side) | Tracks (um) | Width | Floor | Area (um2) | Kit pair | Their summed area (um2) |
|---|---|---|---|---|---|---|---|
| wddl_pre_1 | Y_T (left, met1), D_n (left, li1), Y_F (right, met1) | D 1.53, D_n 1.53, PRE 2.21 | 6.90 um (15 sites) | 15 sites | 28.15 | and2b_1 + nor2_1 | 11.26 |
| wddl_xor2_1 | t (left, met1), f (right, met1), Y_T (left, li1), Y_F (right, li1) | B_T 2.55, A_F 2.21, B_F 1.53, A_T 1.19, f 1.87, t 0.51 | 11.04 um (24 sites) | 24 sites | 45.04 | two a22o_1 | 17.52 |

The floor is the width that the p row allows: each AOI22 or NOR2 p row is one piece joined
through its own inner net, so the inverters sit at the ends of a piece joined through VPWR
and the p row needs at least three pieces and two breaks of two columns. Both cells meet it.
wddl_xor2_1's t passes under f's riser on the lowest track, because f's n strap takes the
inner level. The tracks are printed by `tests/route.test`, and the areas are signoff's
`CELL.area_um2` figures from `signoff run signoff/wolay.toml --only drc,abutment,lvs,pex,lef,original`
on the commit that added the routing, where all six checks passed for both cells. Our cells
are 2.5 and 2.6 times the area of the kit pair.

## Reference width

Wref,p is the pMOS width at which our inverter, driven by a like inverter and loaded by four,
has equal rising and falling 50% delays at tt, 25 C and 1.8 V, with Wn = 0.42 um and a 50 ps
input ramp. `tclsh benches/wref/sweep.tcl` sweeps 0.80 to 2.40 um in one ngspice session and
interpolates the crossing.

| Run | Wp (um) | Rise (ps) | Fall (ps) |
|---|---|---|---|
| Sweep, schematic inverter, crossing at 1.4773 um | 1.475 | 48.5 | 48.4 |
| `benches/wref/check.tcl build/extracted/inv_1.spice`, extracted inv_1 in the same fixture | 1.475 | 55.5 | 56.5 |

The schematic netlists carry no junction areas, so the extracted cell is about 15% slower on
both edges and stays balanced. `tests/wref.test` holds the extracted delays to 0.97 to 1.5 times
the schematic's and within 15% of each other, and compares the sweep's fall delay with 0.69 R C
from a one-device run (40.6 ps against 48.4 ps).

## Cells

| Cell | Function | Literal order | Width (um) | Area (um2) | sky130_fd_sc_hd cell | Its area (um2) |
|---|---|---|---|---|---|---|
| inv_1 | Y = !A | A | 1.38 | 5.63 | inv_1 | 3.75 |
| nand2_1 | Y = !(A & B) | A B | 1.84 | 7.51 | nand2_1 | 3.75 |
| aoi21_1 | Y = !((A1 & A2) \| B1) | A2 A1 B1 | 3.68 | 15.01 | a21oi_1 | 5.00 |
| oai21_1 | Y = !((A1 \| A2) & B1) | A1 A2 B1, one break | 4.14 | 16.89 | o21ai_1 | 5.00 |
| aoi31_1 | Y = !((A1 & A2 & A3) \| B1) | A2 A3 B1 A1, one break, one spacer | 5.98 | 24.40 | a31oi_1 | 6.26 |
| buf_2 | X = A, two stages | A, then X_n over two columns | 2.30 | 9.38 | buf_2 | 5.00 |
| conb_1 | HI = 1, LO = 0 | template | 1.84 | 7.51 | conb_1 | 3.75 |
| tap_1 | ties the n-well to VPWR and the substrate to VGND | | 0.46 | 1.88 | tapvpwrvgnd_1 | 1.25 |
| fill_1 | none | | 0.46 | 1.88 | fill_1 | 1.25 |

Areas are signoff's `CELL.area_um2` figures from `make test`, and the orders are the layout
path's choices in the same build. Our cells are 1.5 times as tall as hd's, and nand2_1 needs
one site more than hd's because every gate gets its own contacted diffusion on each side. The
complex gates are three to four times hd's area, because every series-2 pull-up is 2.95 um and
folds into two 1.475 um fingers, so each literal spans two columns. aoi31_1 is the NOT(ABC+D)
gate of the Complex Gates document, with every pMOS at 2 Wref,p by the series rule rather than
the 1x D device of that document's worked example (section "Practical Understanding").
oai21_1 has no common trail in any order: its A1 and A2 pMOS have even finger counts and
return to their start nets, so B1 cannot join them. aoi31_1's three-high nMOS stack folds in
two, its inner nets need two strap levels, and B1's one 0.42 um nMOS finger sits between two
0.63 um ones, which costs a spacer column.

## Benches

Our own benches run on the extracted netlists at tt_025C_1v80 and ss_100C_1v60 and are judged
by signoff's spec rows.

| Bench | What it prints | Row |
|---|---|---|
| `truth` (benches/truth) | vectors whose output disagrees with a hand-written truth table (WDDL cells: the precharge vector and every legal evaluation vector) | truth_CELL, 0 |
| `static` (benches/static) | the largest supply current over every input vector, in nA | static_idd_CELL, at most 100 nA |
| `count` (benches/count) | merged extracted devices less 2N from the cell description | devices_CELL, exactly 0 |
| `tie` (benches/tie) | conb_1's starts from which it has not settled 1 ns later | tie_conb_1, 0 |
| `wddl` (benches/wddl) | for each WDDL cell, precharge and evaluation errors over every input value, the worst delay beside the kit pair's, the rail capacitances and the energy per cycle | wddl_precharge_CELL and wddl_eval_CELL, 0; delay_vs_kit_CELL, rail_balance_CELL and the energy spread rows are stretch rows |

| Cell | idd at tt (nA) | idd at ss (nA) |
|---|---|---|
| inv_1 | 0.32 | 1.81 |
| nand2_1 | 0.64 | 3.62 |
| aoi21_1 | 1.28 | 7.25 |
| oai21_1 | 0.96 | 5.44 |
| aoi31_1 | 1.93 | 10.87 |
| buf_2 | 0.64 | 3.63 |
| conb_1 | 1.0e-8 | 1.4e-8 |
| wddl_and2_1 | 1.29 | 7.26 |
| wddl_and2_2 | 1.29 | 7.29 |
| wddl_ao21_1 | 2.25 | 12.70 |

The idd figures are from the spec check of `signoff run signoff/wolay.toml` on the committed
cells, and every cell's device count is exact. The planted faults are [[fault]] entries in
signoff/wolay.toml, each a patch under tests/faults.

| Fault | Patch | Caught by |
|---|---|---|
| the pull-up is a copy of the pull-down, in both paths | pull_up_copy.patch | static_idd_aoi21_1 (234 uA at tt) and static_idd_aoi31_1 (235 uA) |
| OR binds tighter than AND in the layout path alone | precedence_slip.patch | lvs of aoi21_1 |
| nand2_1 described as A+B | nand_as_nor.patch | truth_nand2_1 (2 vectors) |
| wddl_ao21_1 with A1 and B1 swapped on both rails | ao21_swap.patch | truth_wddl_ao21_1 (2 vectors at each corner) and, as a second entry, wddl_eval_wddl_ao21_1 (2 values at each corner) |
| no diffusion contact under wddl_ao21_1's Y_F in the n row, in the layout path | false_rail_contact.patch | lvs of wddl_ao21_1 (Y_F lacks an nfet_01v8_lvt drain) |

Under the pull-up copy, nand2_1 and oai21_1 only float and stay at leakage, which signoff's
logic check will see once the Liberty and Verilog exist.

### Dual-rail bench

The dual-rail bench (benches/wddl, described in its README) walks every input value of each
WDDL cell through a 1500 ps evaluation phase and a 1500 ps precharge phase in one ngspice
transient per corner, on the extracted netlist. The kit pair of each cell, extracted from
the kit's own layout by `make kit`, sits on the same input ramps (slew 0.1223 ns, input pairs
20 ps apart) and the same 9.4 fF load on every output. The expected rail comes from the
hand-written tables in tests/cases/truth. A precharge error is a rail above 10% of VDD at the
end of precharge, and an evaluation error is a wrong level at the end of evaluation (90% and
10%) or both rails above 50% at any time in it.

| Cell | Kit pair | Errors (precharge, evaluation) | Delay (ps) | Pair's delay (ps) | Ratio | C(Y_T) (fF) | C(Y_F) (fF) | Imbalance |
|---|---|---|---|---|---|---|---|---|
| wddl_and2_1 at tt | and2_1, or2_1 | 0, 0 | 161.0 | 313.1 | 0.514 | 0.724 | 0.723 | 0.12% |
| wddl_and2_2 at tt | and2_2, or2_2 | 0, 0 | 154.9 | 377.9 | 0.410 | 0.939 | 0.923 | 1.70% |
| wddl_ao21_1 at tt | a21o_1, o21a_1 | 0, 0 | 195.6 | 190.9 | 1.025 | 0.720 | 0.719 | 0.25% |
| wddl_pre_1 at tt | and2b_1, nor2_1 | 0, 0 | 129.0 | 287.4 | 0.449 | 0.890 | 1.082 | 17.76% |
| wddl_xor2_1 at tt | a22o_1, a22o_1 | 0, 0 | 194.0 | 216.5 | 0.896 | 0.656 | 0.545 | 16.85% |
| wddl_and2_1 at ss | and2_1, or2_1 | 0, 0 | 234.4 | 503.6 | 0.466 | 0.724 | 0.723 | 0.12% |
| wddl_and2_2 at ss | and2_2, or2_2 | 0, 0 | 229.2 | 621.8 | 0.369 | 0.939 | 0.923 | 1.70% |
| wddl_ao21_1 at ss | a21o_1, o21a_1 | 0, 0 | 293.9 | 275.4 | 1.067 | 0.720 | 0.719 | 0.25% |
| wddl_pre_1 at ss | and2b_1, nor2_1 | 0, 0 | 194.5 | 438.2 | 0.444 | 0.890 | 1.082 | 17.76% |
| wddl_xor2_1 at ss | a22o_1, a22o_1 | 0, 0 | 290.5 | 321.0 | 0.905 | 0.656 | 0.545 | 16.85% |

The two cells with shared inputs are above the rail-balance row's 5% and are the bench's
list of unbalanced cells. Their outputs are not mirror images. wddl_pre_1's Y_F couples
0.20 fF to PRE, whose track passes its strap, against 0.03 fF for Y_T. wddl_xor2_1's Y_T is
joined in the break that f's route crosses, while Y_F is joined in the margin. Delays run
from the last input pair's 50% point to the output's, over every value, rising in evaluation
and falling in precharge. wddl_pre_1 is walked on PRE: in precharge PRE is high and D takes
the next value halfway through, and in evaluation PRE falls with D held, so its delays run
from PRE's 50% point. Its kit pair is and2b_1 (A_N = PRE, B = D) on the true rail and
nor2_1 on the false rail. wddl_xor2_1's pair is a22o_1 on each rail, fed with the two
products that t and f pull down on. The kit pairs' worst is the OR gate's fall in
precharge, which goes through its NOR's series pull-up of 0.42 um hvt pMOS. Our wddl_ao21_1 is
the one cell slower than its pair, by 2.5% at tt and 6.7% at ss, on the rise of Y_T when B1
alone is high, and the stretch row delay_vs_kit_wddl_ao21_1 (1.0) is missed.

The energy per cycle is the charge that the cell's own supply gives over a value's
evaluation and the precharge after it, times VDD, the 3 ns of leakage included.

| Cell | Energy at tt (fJ) | Pair's energy at tt (fJ) | Deviation, ours and pair's | Standard deviation, ours and pair's |
|---|---|---|---|---|
| wddl_and2_1 | 58.2 to 73.8 | 50.6 to 51.4 | 21.2% and 1.6% | 9.9% and 0.6% |
| wddl_and2_2 | 70.0 to 85.2 | 60.1 to 60.8 | 17.8% and 1.1% | 8.3% and 0.5% |
| wddl_ao21_1 | 65.8 to 91.2 | 52.0 to 60.9 | 27.9% and 14.5% | 13.1% and 5.3% |
| wddl_pre_1 | 56.6 to 59.9 | 40.1 to 60.4 | 5.6% and 33.6% | 2.9% and 20.2% |
| wddl_xor2_1 | 69.9 to 102.2 | 57.3 to 65.7 | 31.6% and 12.7% | 15.1% and 6.5% |

At ss the deviations are 22.2%, 18.4%, 28.8%, 6.5% and 32.3% against the pairs' 1.1%, 1.8%,
14.8%, 32.8% and 12.5%. wddl_pre_1 has only two values, and the charge of D's change in
precharge falls to the value before it, so its figures depend on the walk's order; its pair
is not a balanced gate at all.
The deviation is (max - min) / max and the standard deviation sigma / mean over every value.
The energy spread rows of signoff/wolay.toml are stretch rows bounded by the pair's figure,
and every cell misses them. The costliest value of wddl_and2_1 is 10 (A = 1, B = 0). Only in
that value does the NOR's series node f_p1 follow f down through A_F's pMOS, to be charged
again in precharge, and the NAND's series node t_n1 is charged from t through A_T.

The rows of wddl_and2_1, wddl_and2_2 and wddl_ao21_1 are from `signoff run
signoff/wolay.toml` on the commit that added the bench (build/signoff/wolay/spec/wddl/CORNER/command.log),
and those of wddl_pre_1 and wddl_xor2_1 from `signoff sim signoff/wolay.toml wddl -j 1 --corner
CORNER` on the commit that added the two cells. Under `taskset -c 0,1`,
`signoff sim signoff/wolay.toml wddl --corner CORNER` took 23.0 s at tt and 23.6 s at ss,
signoff's extraction of the three cells included, and `make kit` 3.3 s.

## Characterisation and views

The characteriser (`char/`, described in `char/README.md`) runs one single-threaded
ngspice process per corner, tt_025C_1v80 and ss_100C_1v60, on the netlists that
`signoff extract` writes. Every arc (cell, related pin and sensitising side state) has its
own input source and load, every instance its own supply source, and all arcs share the
two transients of a grid point, one for the rising input edges and one for the falling.
Each starts from its own operating point, so every edge starts from a settled state
(design review K3). A single-rail arc has an instance to itself. A WDDL cell whose
halves share no input carries one true-rail arc and one false-rail arc in each instance,
the false one switching half a window later so that each half's supply charge is measured
apart (design review 15, described in `char/README.md`). Between the 49 points of the 7 by 7 slew and load grid only `alter` changes
the ramps and loads. Delays are taken at 50%, transitions from 20% to 80%, and each table
entry holds the slowest side state. The [spice] options of signoff/wolay.toml set
gmin=1e-15 for the characteriser and for signoff alike, because at tt an off device leaks
less than the default gmin passes through each junction. inv_1 at A = 0 then draws
0.832 pA, against 0.829 pA for a lone 0.42 um nfet_01v8_lvt (2.63 pA at the default gmin),
in `tests/char.test`.

The Liberty writer (`char/liberty.tcl`) turns each corner's result into
`wolay__CORNER.lib`, and the Verilog writer (`char/verilog.tcl`) reads the committed
typical library back and writes one model per cell, whose specify delays are the table
entries at the grid point nearest 100 ps and 10 fF (0.1223 ns and 9.4 fF).
`char/writers.md` describes both. signoff's liberty, logic and arcs checks pass for every
logic cell at both corners, and its rebuilt check compares the committed LEF, Liberty and
Verilog with a fresh build.

| Corner | Cell | Pin | Delay rise / fall (ps) | hd delay rise / fall (ps) | Energy rise + fall (fJ) | hd energy rise + fall (fJ) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A | 94.3 / 95.8 | 120.3 / 86.6 | 7.99 | 5.34 |
| tt_025C_1v80 | nand2_1 | A | 98.4 / 79.9 | 129.6 / 105.2 | 10.89 | 5.50 |
| tt_025C_1v80 | nand2_1 | B | 104.2 / 76.7 | 137.1 / 106.2 | 14.32 | 8.80 |
| ss_100C_1v60 | inv_1 | A | 110.1 / 137.8 | 158.2 / 133.9 | 6.59 | 4.97 |
| ss_100C_1v60 | nand2_1 | A | 115.0 / 115.6 | 180.2 / 196.4 | 8.97 | 5.05 |
| ss_100C_1v60 | nand2_1 | B | 122.2 / 115.6 | 190.8 / 203.7 | 11.71 | 7.47 |

buf_2's loads are the library's doubled, so its grid point nearest 100 ps and 10 fF is
0.1223 ns and 7 fF. At that point hd's buf_2 is interpolated from its own tables in the same
way (`tclsh char/compare.tcl ... 0.1223 0.007 buf_2:sky130_fd_sc_hd__buf_2:X`).

| Corner | Cell | Pin | Delay rise / fall (ps) | hd delay rise / fall (ps) | Energy rise + fall (fJ) | hd energy rise + fall (fJ) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | buf_2 | A | 110.5 / 116.7 | 135.3 / 160.7 | 35.69 | 26.18 |
| ss_100C_1v60 | buf_2 | A | 158.0 / 149.7 | 219.8 / 271.5 | 28.78 | 22.25 |

The figures are at 0.1223 ns input slew and 9.4 fF load, from `tclsh char/compare.tcl
views/lib/wolay__CORNER.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__CORNER.lib
0.1223 0.0094 inv_1:sky130_fd_sc_hd__inv_1:Y nand2_1:sky130_fd_sc_hd__nand2_1:Y`. Our
values are the committed Liberty's own entries, and hd's are interpolated bilinearly from
its tables at the same point. Our rising edges are faster because our pMOS is 1.475 um
against hd's 1.0 um, and our cells draw more energy for the same reason and for their
larger diffusion. The energies are the sum of the rise and fall internal energies of the
pin, as each library defines them, so the kit's figures follow its own convention.
These entries were read again from the Liberty of the commit that starts every edge from
an operating point of its own, and none of them moved.

The largest time step at each grid point is a tenth of the fastest output edge there, and
the edge is measured (`char/README.md`). Each point takes the least 20%-80% transition of any
arc at the next faster slew and the same load, over 0.6, as its edge, and 0.75 of a tenth of
that as its step. A point whose own fastest edge holds fewer than ten steps runs again with a
smaller one. Only the first row, at 0.01 ns, keeps the model that the rule used before (10 ps
+ 5 ps/fF of the arc's load, or 7% of a ramp that the output follows). A PWL source of its
own puts a corner at a quarter, a half and three quarters of every input ramp, because
ngspice places a time point at each corner, and the WDDL first stages that follow a slow
ramp are then crossed in short steps (design review K2). Each transient saves only the nodes
that the measurements read, and the leakage operating points' plots are destroyed before the
first transient.

Every delay and transition entry of the two fastest slew rows (0.01 ns and 0.023 ns) at every
load was also compared with `char/settled.tcl`, which starts each edge of every arc from an
operating point of its own, with every arc in an instance of its own (`char/README.md`,
section Settled state). Of the 2,240 entries at each corner the farthest is 0.41% off at
tt_025C_1v80 and 0.50% at ss_100C_1v60, well within the specification's 5% or 2 ps.

We ran the whole characterisation again at a tenth of the step at both corners, with every
edge starting from its own operating point, one process per corner and slew row (`tclsh char/converge.tcl run -corner CORNER -rows ROW -out PART`,
then `tclsh char/converge.tcl merge` and `char/liberty.tcl`). Each point of the finer run
takes a tenth of the step and the same window scale that `make char` recorded in its result.
Every delay and transition entry of the committed Liberty was compared with the finer one
(`tclsh char/converge.tcl compare views/lib/wolay__CORNER.lib FINER.lib`). None of the 7,840
entries at either corner lies outside 1% or 0.5 ps. Each cell gives the largest share and,
apart from it, the largest difference in picoseconds over the table's 49 entries of every arc:

| Corner | Cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| tt_025C_1v80 | aoi21_1 | 0.07%, 0.30 ps | 0.09%, 0.69 ps | 0.24%, 2.45 ps | 0.38%, 2.88 ps |
| tt_025C_1v80 | aoi31_1 | 0.07%, 0.46 ps | 0.15%, 0.75 ps | 0.22%, 2.39 ps | 0.35%, 3.42 ps |
| tt_025C_1v80 | buf_2 | 0.28%, 2.54 ps | 0.38%, 3.73 ps | 0.65%, 1.47 ps | 0.55%, 1.87 ps |
| tt_025C_1v80 | inv_1 | 0.08%, 0.59 ps | 0.09%, 0.72 ps | 0.51%, 2.30 ps | 0.53%, 2.15 ps |
| tt_025C_1v80 | nand2_1 | 0.08%, 0.59 ps | 0.09%, 0.59 ps | 0.29%, 2.64 ps | 0.49%, 2.60 ps |
| tt_025C_1v80 | oai21_1 | 0.08%, 0.45 ps | 0.09%, 0.55 ps | 0.23%, 2.50 ps | 0.39%, 3.40 ps |
| tt_025C_1v80 | wddl_and2_1 | 0.41%, 3.98 ps | 0.51%, 5.15 ps | 0.69%, 1.45 ps | 0.64%, 2.26 ps |
| tt_025C_1v80 | wddl_and2_2 | 0.31%, 2.52 ps | 0.35%, 3.20 ps | 0.71%, 1.49 ps | 0.64%, 1.99 ps |
| tt_025C_1v80 | wddl_ao21_1 | 0.33%, 3.23 ps | 0.34%, 3.55 ps | 0.71%, 1.51 ps | 0.58%, 2.25 ps |
| tt_025C_1v80 | wddl_pre_1 | 0.28%, 2.52 ps | 0.37%, 3.87 ps | 0.55%, 2.36 ps | 0.39%, 2.05 ps |
| tt_025C_1v80 | wddl_xor2_1 | 0.33%, 3.05 ps | 0.35%, 3.54 ps | 0.75%, 1.51 ps | 0.66%, 2.26 ps |
| ss_100C_1v60 | aoi21_1 | 0.06%, 0.68 ps | 0.08%, 0.76 ps | 0.32%, 3.50 ps | 0.34%, 3.93 ps |
| ss_100C_1v60 | aoi31_1 | 0.06%, 0.66 ps | 0.11%, 1.14 ps | 0.31%, 4.49 ps | 0.27%, 3.98 ps |
| ss_100C_1v60 | buf_2 | 0.29%, 3.77 ps | 0.26%, 3.90 ps | 0.64%, 2.13 ps | 0.56%, 2.52 ps |
| ss_100C_1v60 | inv_1 | 0.09%, 0.45 ps | 0.07%, 0.67 ps | 0.43%, 2.00 ps | 0.26%, 3.40 ps |
| ss_100C_1v60 | nand2_1 | 0.08%, 0.59 ps | 0.08%, 0.55 ps | 0.41%, 2.05 ps | 0.38%, 3.35 ps |
| ss_100C_1v60 | oai21_1 | 0.07%, 0.88 ps | 0.09%, 0.56 ps | 0.31%, 3.49 ps | 0.34%, 3.58 ps |
| ss_100C_1v60 | wddl_and2_1 | 0.38%, 3.40 ps | 0.37%, 5.72 ps | 0.64%, 2.06 ps | 0.43%, 2.04 ps |
| ss_100C_1v60 | wddl_and2_2 | 0.28%, 3.02 ps | 0.35%, 4.43 ps | 0.63%, 2.46 ps | 0.51%, 2.48 ps |
| ss_100C_1v60 | wddl_ao21_1 | 0.38%, 4.71 ps | 0.31%, 3.49 ps | 0.61%, 2.41 ps | 0.38%, 2.04 ps |
| ss_100C_1v60 | wddl_pre_1 | 0.33%, 3.10 ps | 0.22%, 3.74 ps | 0.44%, 3.83 ps | 0.29%, 3.56 ps |
| ss_100C_1v60 | wddl_xor2_1 | 0.30%, 3.61 ps | 0.26%, 4.31 ps | 0.73%, 2.32 ps | 0.43%, 2.12 ps |

The differences of several picoseconds are at the largest loads, where the delays are up to
1.3 ns. The eight delays at 0.2821 ns into 185 fF that were 1.0% to 1.3% off under the rule
before (design review K2) are now within 0.35% of the finer run:

| Cell | Arc | Table | Liberty (ns) | Tenth of the step (ns) | Off |
|---|---|---|---|---|---|
| wddl_and2_1 | A_F to Y_F | cell_rise | 0.8082 | 0.8094 | -0.15% |
| wddl_and2_1 | A_T to Y_T | cell_fall | 0.9477 | 0.9498 | -0.22% |
| wddl_and2_1 | B_T to Y_T | cell_fall | 0.9630 | 0.9632 | -0.02% |
| wddl_and2_2 | A_F to Y_F | cell_fall | 0.9168 | 0.9200 | -0.35% |
| wddl_ao21_1 | A2_F to Y_F | cell_rise | 0.8350 | 0.8351 | -0.01% |
| wddl_ao21_1 | B1_F to Y_F | cell_rise | 0.8306 | 0.8312 | -0.07% |
| wddl_ao21_1 | A1_F to Y_F | cell_fall | 0.9593 | 0.9625 | -0.34% |
| wddl_ao21_1 | A1_T to Y_T | cell_fall | 0.9574 | 0.9592 | -0.19% |

A finer run of the 1.5 ns row against a characterisation with a margin of 0.9 found three
WDDL rising transitions outside at ss_100C_1v60 and 25.4 fF (up to 1.02%), which set the
margin at 0.75. `tests/char.test` (char-step-converged) runs the three hardest points live in
CI, for buf_2, oai21_1 and every WDDL cell.

| Step | 8 cores | `taskset -c 0,1` |
|---|---|---|
| both corners side by side for the nine cells (`make -j2 char-tt_025C_1v80 char-ss_100C_1v60`) | 4 min 10 s | 3 min 40 s |
| `make char` for the nine cells, 24 instances holding 250 devices | | 2 min 32 s |
| `make char` for the twelve cells, 33 instances holding 415 devices | | 6 min 37 s |

The first row's times were taken with `/usr/bin/time` on this machine for the commit that
added buf_2 and conb_1, and the other two with `/usr/bin/time -v taskset -c 0,1 make char`
on the commit before the WDDL cells and on the one that added their shared instances, while
other jobs used the remaining cores. The 8-core run shared the machine with a routing flow (load average
about 5), which is why it took longer than the one under `taskset`. Each cell's leakage states come from operating points on its first arc
instance, so no idle instance stays in the transients. With 40 leakage instances of their
own in the circuit, one corner of seven cells had taken 9 min 15 s.

## Routed block

`make block` places and routes keyadd, a dual-rail 4-bit key addition with parity
(Y = D xor K, P = the xor of Y) written by hand from every row cell, with
OpenROAD-flow-scripts on our own platform in `blocks/platform`. Eight wddl_pre_1 turn D and K
into WDDL pairs that PRE precharges, wddl_xor2_1 makes Y and its parity, and the other WDDL
cells make the carry out of D[1:0] + K[1:0] and a zero flag for Y[3:2]. Static cells make
DONE (every output pair has one rail high) and ALARM (some output pair has both rails high).
Every instance of the structural netlist is dont_touch before the floorplan, so the flow adds
only taps and fill, and `blocks/cellcount.tcl` checks the routed netlist against the
structural one. The single-rail block that came before stays in
`blocks/keyadd/keyadd_single.v` as the reference for the energy comparison.
`blocks/README.md` describes the platform, the block, its constraints and its testbench.

| Port | Direction | Function |
|---|---|---|
| D[3:0], K[3:0] | in | single-rail data and key, to be held while PRE is low |
| PRE | in | precharge while high, evaluation while low |
| Y_T[3:0], Y_F[3:0] | out | Y = D xor K |
| P_T, P_F | out | parity of Y |
| C_T, C_F | out | carry out of D[1:0] + K[1:0] |
| ZH_T, ZH_F | out | Y[3:2] = 00 |
| DONE, ALARM | out | every output pair has one rail high; some output pair has both rails high |

| Figure | Value |
|---|---|
| Instances | 46 logic cells as in the netlist (9 inv_1, 8 wddl_pre_1, 7 wddl_xor2_1, 7 oai21_1, 5 nand2_1, 3 aoi21_1, 2 wddl_and2_1, and one each of wddl_and2_2, wddl_ao21_1, aoi31_1, buf_2 and conb_1), 18 tap_1, 325 fill_1 |
| Core | 39.56 x 40.80 um, 1614.05 um2, ten rows |
| Utilisation | 62% (1004 um2 of cells and taps) |
| Detailed routing | 0 violations after 4 iterations, `OR_SEED = 7` |
| Worst path at tt | 1.65 ns from PRE to DONE through 17 cells, slack 0.35 ns against the 2 ns that vclk leaves the block, from the flow's final report |
| `make block` | 1 min 17 s under `taskset -c 0,1` |

These figures are from `make block` (`build/block/reports/wolay/keyadd/base/6_finish.rpt` and
the flow's logs) and `signoff run signoff/wolay.toml` on the commit that added wddl_pre_1 and
wddl_xor2_1. signoff's routed check passes: every row cell is used, Magic's and KLayout's DRC
find nothing and LVS matches 385 devices. The Icarus testbench walks all 256 values of D and K through
precharge and evaluation on the routed netlist with the models that `char/verilog.tcl` writes
from the tt Liberty, and checks every output pair, DONE and ALARM
(`tclsh blocks/keyadd/simulate.tcl -models build/verilog`). It fails with 192 mismatches on
the planted wrong gate of tests/faults/keyadd_wrong_gate.patch and with 64 on the swapped
rails of tests/faults/keyadd_rail_swap.patch (tests/block.test). The locked row
keyadd_function stays open with a `tool:` reason, given in signoff/pending.

## Build and CI times

| Step | Time | Run |
|---|---|---|
| `make cells` (14 cells, one Magic session) | 3 s | inside `.ci/run` under `taskset -c 0,1`, commit c588d90 |
| `signoff extract` and `make kit` (nine kit cells for the dual-rail bench) | 10 s | the same run |
| `make char` (both corners side by side, 14 cells, 45 arc instances, 695 devices) | 17 min 18 s | the same run |
| `make lib` and `make verilog` | 1 s | the same run |
| `make block` (46 logic cells) | 1 min 2 s | the same run |
| 904 unit tests beside the signoff run | 19 min 9 s, the signoff run 7 min 51 s | the same run |
| `.ci/run` on a clean clone with an empty HOME | 37 min 43 s | `taskset -c 0,1`, commit c588d90, 912 tests passed, SIGNOFF OPEN |
| `make char` on a clean clone, side by side | 47 min 37 s (bf44344, `taskset -c 0,1`) against 27 min 8 s (each edge from its own operating point, `taskset -c 2,3`), a ratio of 0.57 | nothing else running |
| `make wref` (one ngspice session) | 7.9 s | `taskset -c 0,1`, first landing |
| dual-rail bench, one corner, five cells (`signoff sim signoff/wolay.toml wddl --corner CORNER`) | 52 s (tt), 57 s (ss) | 8 cores, the first layouts of the two new cells |

The steps of `.ci/run` are spans between the file times of their outputs in build/ (the
layouts' stamp, the kit pairs, the deck and the two results of the characterisation, the
Liberty, the routed block, the signoff log and the unit tests' log), with nothing else
running on the machine. `/usr/bin/time -v` gave the whole. The side-by-side pair measures
the characteriser that starts every edge from its own operating point against bf44344
(`char/README.md`). The ratio of 0.57 is short of the third that the characterisation
repair asks for, which is listed in signoff/pending. The unit tests now
take longer than the signoff run beside them. They took 6 min 46 s in the run of commit
03320aa, and most of the growth is char-step-converged, which runs the three hardest grid
points at the step and at a tenth of it (611 s alone, on a loaded machine). The signoff run and the unit tests run side by side because each leaves a
core idle for much of its time, and the unit tests keep their files outside build/ because
signoff copies build/ for its planted faults.

## Open items

`signoff/pending` lists everything that is not met yet: the rows and checks that wait for
benches, Liberty, Verilog and the routed block, and every cell, fault and view of the
specification that is not built yet. `make test` prints it after the verdict.
