# Truth-table bench

Each logic cell's function is written by hand in tests/cases/truth/CELL.truth, and the
generator never reads the cell descriptions. The layout and the schematic both come from
cells/CELL.tcl, so LVS cannot tell when a description has the wrong function; this bench
compares the extracted netlist with the hand-written table instead.

## Table format

The first line names the inputs, a colon, then the outputs. Each later line is one input
vector and its expected outputs, written as 0 or 1 in the header's column order. Text after
`#` is a comment and blank lines are skipped.

    # nand2_1: Y = !(A & B)
    A B : Y
    0 0 : 1
    0 1 : 1
    1 0 : 1
    1 1 : 0

Every input vector must be listed exactly once, in any order. The generator refuses a
table that misses or repeats a vector, holds a value other than 0 or 1, has the wrong
number of columns in a row, or has a line without the colon.

## Deck

    tclsh benches/truth/generate.tcl inv_1 nand2_1

writes benches/truth/truth.sp, which is committed. The deck has one instance per cell and
vector, with each input tied to ground or to the supply, and runs one operating point.
An output is right when it is above 90% of the supply where the table says 1, and below
10% where it says 0, and a vector is right when all its outputs are. For each cell the
deck prints `mismatches_CELL`, the number of vectors that are not right. A node voltage
that is missing or NaN counts as a mismatch, so a failed run cannot print 0.

signoff runs the deck as bench `truth` at each corner, and the `truth_CELL` rows of
signoff/wolay.toml hold every count to 0. The patch tests/faults/nand_as_nor.patch
describes nand2_1 as a NOR, and its [[fault]] entry in signoff/wolay.toml must fail row
`truth_nand2_1`. In the last run of `signoff run signoff/wolay.toml --only faults` it
failed that row with 2 mismatching vectors at both corners.
