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

## Dual-rail tables

A WDDL cell whose inputs are rail pairs has a table that starts with the line `dual-rail`
before its header. Every port in the header is then one rail of a pair named X_T and X_F,
and both rails of a pair stand on the same side of the colon. A pair holds 1 0 for a
logic 1 and 0 1 for a logic 0. The table lists the precharge vector, with every input rail
and both rails of each output at 0, and every evaluation vector, in which each input pair
holds 1 0 or 0 1 and each output pair holds exactly one 1. Columns may come in any order,
as in single-rail tables.

    # wddl_and2_1: Y = A & B, as a dual-rail pair
    dual-rail
    A_T A_F B_T B_F : Y_T Y_F
    0 0 0 0 : 0 0
    0 1 0 1 : 0 1
    0 1 1 0 : 0 1
    1 0 0 1 : 0 1
    1 0 1 0 : 1 0

A cell with n input pairs has 2^n + 1 rows, and the other input vectors are never
simulated. On top of the single-rail checks, the generator refuses a dual-rail table that
misses or repeats one of these vectors, holds an input pair at 1 1, holds some input pairs
at 0 0 while others evaluate, has an output rail at 1 in the precharge row, or has both
or neither rail of an output pair at 1 in an evaluation row. A port without the _T or _F
suffix, a rail whose partner is missing from its side of the colon, a table without inputs
and a directive given twice or after the header are refused as well.

## Tables with a precharge input

wddl_pre_1 takes single-rail data and makes the precharge wave from an input of its own, so
its inputs are not rail pairs. Its table starts with `precharge PRE` instead, which names
the input that precharges the outputs while it is high. The other inputs are plain data
inputs, and the outputs are rail pairs as above. Every input vector is listed, as in a
single-rail table. Where PRE is 1 both rails of each output pair are 0, and where PRE is 0
exactly one rail of each pair is 1.

    # wddl_pre_1: Y = D as a dual-rail pair while PRE is low, both rails low while PRE is high
    precharge PRE
    D PRE : Y_T Y_F
    0 1 : 0 0
    1 1 : 0 0
    0 0 : 0 1
    1 0 : 1 0

The generator refuses such a table when the named input is missing from the header, when it
is the only input, when an output rail is 1 with PRE at 1, or when both or neither rail of a
pair is 1 with PRE at 0. A table may hold `dual-rail` or `precharge`, not both.

The bench holds each vector at one operating point, so it checks the levels of precharge
and evaluation but not the way the rails get there. Glitches and rails that rise together
during evaluation are left to the dual-rail bench.

## Deck

    tclsh benches/truth/generate.tcl inv_1 nand2_1

writes benches/truth/truth.sp, which is committed. The deck has one instance per cell and
vector, with each input tied to ground or to the supply, and runs one operating point.
An output is right when it is above 90% of the supply where the table says 1, and below
10% where it says 0, and a vector is right when all its outputs are. For each cell the
deck prints `mismatches_CELL`, the number of vectors that are not right. A node voltage
that is missing or NaN counts as a mismatch, so a failed run cannot print 0.

signoff runs the deck as bench `truth` at each corner, and the `truth_CELL` rows of
signoff/wolay.toml hold every count to 0. Two planted faults must fail these rows, each
through its [[fault]] entry in signoff/wolay.toml.

| Patch in tests/faults | Description | Row it must fail | Mismatching vectors, tt and ss |
|---|---|---|---|
| nand_as_nor.patch | nand2_1 described as a NOR | `truth_nand2_1` | 2 and 2 |
| ao21_swap.patch | wddl_ao21_1 with A1 and B1 swapped on both rails | `truth_wddl_ao21_1` | 2 and 2 |

The counts are from `signoff run signoff/wolay.toml --only faults -v` on the commit that
added ao21_swap. The swapped wddl_ao21_1 stays LVS-clean with dual halves, and its two
wrong vectors are A1=1 A2=0 B1=0, where it raises Y_T, and A1=0 A2=0 B1=1, where it raises
Y_F.
