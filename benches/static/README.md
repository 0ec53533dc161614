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
signoff/wolay.limits.toml hold every figure to at most 100 nA. The figures below are from
`signoff run signoff/wolay.toml` on the committed cells (its run.log under
build/signoff/wolay/spec/static).

| Cell | tt_025C_1v80 (nA) | ss_100C_1v60 (nA) |
|---|---|---|
| inv_1 | 0.321 | 1.814 |
| nand2_1 | 0.642 | 3.625 |
| aoi21_1 | 1.284 | 7.247 |
| oai21_1 | 0.963 | 5.438 |
| aoi31_1 | 1.926 | 10.869 |
| buf_2 | 0.643 | 3.631 |
| conb_1 | 1.0e-8 | 1.4e-8 |
| tap_1 | 0 | 0 |
| fill_1 | 0 | 0 |

These runs used gmin=1e-15 from the [spice] options. conb_1 holds every node at a rail, so
no device has a voltage across it and its figure is only what gmin passes. signoff would
take so small a figure for one printed in the wrong unit, so the bench's `as_printed` names
it.

With the planted fault tests/faults/pull_up_copy.patch, whose pull-up is a copy of the
pull-down in both the layout and the schematic path, aoi21_1 drew 234 uA and aoi31_1 235 uA
at tt in the same run's fault check, while nand2_1 and oai21_1 only float and stay at
leakage.

tap_1 and fill_1 have no devices, so their sources carry no current and their figures are
exactly 0, which signoff accepts as met.

The generator refuses a missing or unreadable cell description, a file whose cell has
another name, a cell given twice and names that two cells would both use, and then writes
no deck. The deck must be regenerated whenever a cell is added, and tests/static.test fails
until it is.

## Hand check

tests/static.test compares inv_1 at ss_100C_1v60 with single off devices run on their own
(Vgs = 0, |Vds| = 1.6 V, current read at the source). At A = 1 the 1.475 um pfet_01v8 is
off, and the cell draws 1.816 nA against the device's 1.812 nA. At A = 0 the 0.42 um
nfet_01v8_lvt is off and the cell draws 7.87 pA against 5.24 pA, because the cell's current
also holds the drain junction's leakage to the substrate (2.63 pA in a run of the same
device with the extracted drain area). The test holds the two vectors to 0.75 to 1.35 and
1.2 to 1.9 of the device currents, which catches a factor of 2 either way and a swap of the
vectors.
