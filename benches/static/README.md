# Static-current bench

A static CMOS cell held at any input vector should draw only leakage from its supply. If
a pull-up conducts together with its pull-down (for example when the pull-up was built as a
copy of the pull-down rather than its dual), the two networks fight at some vectors and the
cell draws tens of microamperes. This bench finds the largest supply current of every built
cell over all of its input vectors, on the extracted netlist.

## Deck

    make static-deck

runs `tclsh benches/static/generate.tcl` on every cells/*.tcl and writes
benches/static/static.sp, which is committed. The ports and their order come from the
layout path's reader (`wolay::read_cell` and `wolay::layout_ports`), so the instances match
the extracted netlists. Each cell gets one instance per input vector, and each instance has
its own supply source, so its current is not mixed with any other instance's.

| Port | Tied to |
|---|---|
| VPWR, VPB | the instance's own source, `{vdd}` |
| VGND, VNB | 0 |
| Inputs | the deck's common supply `vpwr` or 0, by vector |
| Outputs | a node of their own, left open |

Instances are named by cell and input values in port order (`Xnand2_1_01` holds A = 0 and
B = 1), and a cell without inputs, such as tap_1 or fill_1, has one instance named after the
cell. The deck runs one operating point and prints, for each cell, `idd_CELL`, the largest
current drawn from its instances' sources, in nA. A current drawn from the supply is
positive.

The largest value is formed as (a + b + |a - b|) / 2 rather than with a comparison, so that
a NaN current in any vector makes the printed figure NaN, which signoff does not take as a
number. A failed operating point leaves no currents, and ngspice then reports errors and
prints no figure.

## Judging

signoff runs the deck as bench `static` at every corner, and the `static_idd_CELL` rows of
signoff/wolay.limits.toml hold every figure to at most 100 nA. For reference, the extracted
cells measured as follows.

| Cell | tt_025C_1v80 (nA) | ss_100C_1v60 (nA) |
|---|---|---|
| inv_1 | 0.323 | 1.816 |
| nand2_1 | 0.646 | 3.628 |
| tap_1 | 0 | 0 |
| fill_1 | 0 | 0 |

tap_1 and fill_1 have no devices, so their sources carry no current and their figures are
exactly 0, which signoff accepts as met.

The generator refuses a missing or unreadable cell description, a file whose cell has
another name, a cell given twice and names that two cells would both use, and then writes
no deck. The deck must be regenerated whenever a cell is added, and tests/static.test fails
until it is.
