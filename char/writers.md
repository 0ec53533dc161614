# Liberty and Verilog writers

The characteriser leaves one result per corner in build/char/CORNER/result.tcl, a plain Tcl
dict of the corner's conditions, the slew and load indices and every cell's area, pins,
functions, capacitances, leakage states and arcs. Two writers turn these results into the
library's views. `char/liberty.tcl` writes one Liberty library per corner, and
`char/verilog.tcl` reads the committed typical library back and writes one Verilog model per
cell.

| Command | Reads | Writes |
|---|---|---|
| `make lib` | build/char/tt_025C_1v80/result.tcl, build/char/ss_100C_1v60/result.tcl, cells/*.tcl | build/lib/wolay__CORNER.lib |
| `make verilog` | views/lib/wolay__tt_025C_1v80.lib | build/verilog/CELL.v |
| `make views` | the above | views/lef, views/lib, views/verilog |

The writers write under build/ only. `make views` copies the new Liberty into views/lib first
and then runs `make verilog`, so the models always come from the committed library and never
from a fresh characterisation. To check a fresh library with signoff before it is committed,
the models can be written from it directly:

    tclsh char/verilog.tcl -lib build/lib/wolay__tt_025C_1v80.lib -out build/verilog

## Liberty

Each library is named wolay__CORNER (wolay__tt_025C_1v80) and carries the units, the 50%
delay and 20% to 80% slew thresholds, one operating_conditions group named after the corner,
the kit's usual defaults, a voltage_map for VPWR, VGND, VPB and VNB, and one delay and one
power template over the result's slews and loads. Every number is printed with ten decimals,
so a rebuild from the same result gives the same file.

| Cell item | Taken from the result |
|---|---|
| area | `area` |
| cell_leakage_power | the mean of the `leakage` states |
| leakage_power | one group per state, with its `when` (none for a cell without inputs) |
| input pin | `capacitance`: rise, fall and their mean |
| output pin | `functions`, and max_capacitance as the last of the cell's own `loads` |
| timing, internal_power | one group each per arc, in input order, with the arc's `when` under related_pin where it has one; index_2 is the cell's own `loads` |

A WDDL cell has two output pins, and each has its own function and arcs only from the
inputs of its own half, all positive unate: wddl_and2_1's Y_T is `A_T & B_T` with arcs
from A_T and B_T, and its Y_F is `A_F | B_F` with arcs from A_F and B_F. Both outputs of
wddl_and2_2 are at drive 2, so its loads and max_capacitance are twice wddl_and2_1's. The
characteriser refuses a cell whose outputs have unequal drives, since a cell has one
load index. wddl_xor2_1's halves read all four rails, so each output has arcs from all four
inputs, each with the one legal side state as its `when` on both the timing and the
internal_power group:

    timing () {
        related_pin : "A_T";
        when : "!A_F&B_F&!B_T";
        timing_sense : positive_unate;

The kit's sky130_fd_sc_hd libraries put `when` on internal_power and leakage_power groups
only and never write `sdf_cond`. We write no `sdf_cond` either, since signoff and OpenSTA
read the `when` alone (OpenSTA prints it as `when (!A_F*B_F)*!B_T` without a warning).

The supply pins come from the cell's description in cells/, read by the layout path, so
tap_1 gets only VPWR and VGND, as its LEF has. The writer also refuses a result whose signal
pins differ from the description's. tap_1 and fill_1 have no logic pins and are marked
`dont_touch`, `dont_use` and `is_tap_cell` or `is_filler_cell`.

The corner name must agree with the result's process, temp and vdd (tt_025C_1v80 means tt,
25 C and 1.80 V). A result is refused, and nothing is written, when it is not a dict, has a
missing or unknown key, a value that is not a finite number, a table of the wrong shape, a
transition of 0 or less, a negative leakage, a missing or repeated leakage state, an unknown
sense, or an input of a function without an arc to that output. A `when` on an arc must
name every other input of the cell once, in order, as a leakage state does, and an arc that
is given twice with the same `when`, or twice where one of them has none, is refused.

## Verilog

The model of a cell has its pins as ports in Liberty's order, each output's function as a
continuous assignment, and a specify block with one path per related pin and output, under
`timescale 1ns/1ps`. Timing groups of one pin that differ in their `when` give one path,
whose rise and fall delays are each the largest of theirs, and the header comment names the
conditions. The paths carry no condition, so a simulation sees a delay in every state.
A cell without pins, such as tap_1, gets an empty module.

A WDDL cell's model assigns both rails, and its specify block has a path from each input
to every rail whose half reads it: its own rail in wddl_and2_1, both rails in wddl_pre_1
and wddl_xor2_1.

The rise and fall delays of a path are the cell_rise and cell_fall entries at the grid point
nearest 100 ps of input slew and 10 fF of load. Each axis is searched on its own by absolute
distance, so on the 7 by 7 grid of the result (slews 0.0531 and 0.1223 ns, loads 9.4 and
25.4 fF around the target) every path takes 0.1223 ns and 9.4 fF. Each module's header
comment names the slew and load taken for each path.

The reader knows only the groups and attributes that our own writer prints. It refuses a
group it does not know (ff, bus, statetable), a table whose template does not put the slew on
index_1 and the load on index_2, a timing_type other than combinational, a function with
operators other than `! & | ^` and parentheses, and any token out of place, with its line.
It also refuses two timing groups of one pin with the same `when` or where one has none, and
conditional groups of one pin whose tables would put the path at different grid points.

## Tests

tests/lib.test runs both writers on hand-written inputs in tests/cases/lib: a result with
inv_1, nand2_1, tap_1 and fill_1 on a 3 by 4 grid whose entries encode their own row and
column, and a Liberty fragment whose two inverters put the nearest slew below the target and
the nearest load above it, and the other way round. The bad/ and bad_lib/ folders hold one
broken copy for each refusal. The conditional arcs are the good result with one of
nand2_1's arcs given once for each `when` and scaled, so each group shows where it came from.
OpenSTA, Yosys and iverilog read the written files where they are installed, and a missing
tool fails its test.
