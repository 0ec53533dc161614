# Device-count bench

A static CMOS stage has one nMOS and one pMOS for each literal occurrence of its pull-down
expression, so a cell whose stages hold N literal occurrences must extract to exactly 2N
devices. `count.tcl` counts the MOS devices in each extracted cell, merges the fingers of
folded devices, and prints the difference as `excess_CELL`. The `devices_CELL` rows hold it
to 0, so a stray dummy, a device drawn twice or a lost device fails its row.

## Counting

A device is an `X` or `M` line whose model is a `sky130_fd_pr__` nfet or pfet. Fingers of one
folded device are counted once: two lines are fingers of the same device when they have the
same model, gate, L and bulk, and the same two diffusion nets in either order. Two devices in
series with the same gate share only one diffusion net, so they stay two. Names are compared
without case, as SPICE reads them, and C and R lines with a plain value are parasitics and
are skipped.

N is taken from `cells/CELL.tcl` through the layout path's reader (`wolay::read_cell` and
`wolay::literals`). Template cells have no stages, so their 2N is 0. For example, nand2_1 is
`stage Y {A*B}`, which gives N = 2, and its extracted netlist holds four devices, none of them
fingers of another, so the excess is 0. A pull-up folded in two fingers would show as five
device lines and still merge to four.

| Cell | N | 2N | Device lines | After merging | excess |
|---|---|---|---|---|---|
| inv_1 | 1 | 2 | 2 | 2 | 0 |
| nand2_1 | 2 | 4 | 4 | 4 | 0 |
| aoi21_1 | 3 | 6 | 9 | 6 | 0 |
| oai21_1 | 3 | 6 | 8 | 6 | 0 |
| aoi31_1 | 4 | 8 | 15 | 8 | 0 |
| buf_2 | 2 | 4 | 5 | 4 | 0 |
| conb_1 | 0 | 0 | 3 | 3 | 3 |
| tap_1 | 0 | 0 | 0 | 0 | 0 |
| fill_1 | 0 | 0 | 0 | 0 | 0 |

The excess column is what `make count` printed for the committed cells, and the device
lines were counted with `grep -c '^X' build/extracted/CELL.spice` after the same build.
aoi21_1's three pMOS take two fingers each, which gives its nine lines. Template cells have
no stages, so their figure is their merged device count itself: conb_1 prints 3 for its
three devices. tap_1, fill_1 and conb_1 have no devices rows, and signoff takes their
figures without comment.

## Running

    tclsh benches/count/count.tcl build/extracted/*.spice

reads the named netlists, or `$SIGNOFF_NETLIST` when none is named, and the descriptions in
`cells/` (`-cells FOLDER` reads another folder). Under signoff the bench is a command bench.
Its `cell` key must list every cell in `cells/`, because `$SIGNOFF_NETLIST` holds only the
cells that the bench names, all in one file. The count has no corner, so the bench carries
`no_corners`, and signoff still runs it once per corner with the same figures.

## Refusals

The bench never prints a figure for a cell that it cannot read, and it exits 1 if anything was
refused. signoff discards every figure of a command that exits non-zero, so one refused cell
fails every `devices_` row. A cell is refused when its subcircuit or its description is
missing, the description cannot be read or names another cell, or its subcircuit holds an
unknown line (a diode, a kit resistor, any other element), a device without four nets, a model
or an `l=`, or a parasitic without a value. A missing netlist, a line outside any subcircuit,
a subcircuit without `.ends` or defined twice, and a continuation line with nothing before it
leave the whole file unread.

The tests are in `tests/count.test`, with hand-written netlists in `tests/cases/count`.
