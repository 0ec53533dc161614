# Dual-rail bench

The dual-rail bench checks each WDDL cell the way a block uses it. Every input value is
walked through an evaluation phase and a precharge phase in one ngspice transient, on the
extracted netlist, with the nearest sky130_fd_sc_hd pair beside it on the same ramps and
loads. From that one run the bench counts precharge and evaluation errors, takes the
worst delay of the cell and of the pair, and measures the supply charge of every cycle.
It also sums the extracted capacitance of the two output rails.

signoff runs it as the command bench `wddl` at tt_025C_1v80 and ss_100C_1v60, with
`$SIGNOFF_NETLIST` holding the cells named in its `cell` list. The kit pairs are
extracted beforehand from the kit's own layouts by

    make kit

which writes build/kit/sky130_fd_sc_hd__CELL.spice for every cell in the Makefile's
`KIT_PAIRS`. A run outside signoff takes the same inputs on its command line:

    tclsh benches/wddl/wddl.tcl -header HEADER -netlist NETLIST -vdd 1.8 -directory DIR

`-tables` and `-kit` move the truth tables and the kit netlists, and `-step`, `-phase`,
`-slew` and `-load` change the stimulus for the tests below.

## Walk

The expected rails come from the hand-written tables in tests/cases/truth, never from
cells/*.tcl, so a description with the wrong function is caught even though its halves
stay duals. Values are walked in binary order of the input pairs as the table's header
names them (wddl_ao21_1: A1, A2, B1, so value 100 is A1 = 1, A2 = 0, B1 = 0). One
precharge phase comes first, then each value's evaluation and the precharge after it.

| Setting | Value | Reason |
|---|---|---|
| Phase | 1500 ps, evaluation and precharge alike | the kit's or2_2 falls 622 ps after the last input edge at ss; at 1000 ps the kit outputs had not settled and their energies moved by 1 fJ |
| Input ramp | 0 to VDD in 203.8 ps (slew 0.1223 ns, 20% to 80%) | the Liberty grid point that the Verilog models quote |
| Stagger | input pairs 20 ps apart in table order, in evaluation and in precharge | as a block gives them |
| Load | 9.4 fF on every output rail, ours and the kit's | the Liberty grid point nearest 10 fF |
| Largest step | 1 ps | a tenth of it moves no figure by more than 0.04 ps or 0.02% |
| Data change (wddl_pre_1) | 750 ps into each precharge, on the same ramp | the latest fall, the kit's and2b_1 at ss, passes 50% 450 ps into precharge |

wddl_pre_1 is walked differently, because its table names PRE as its precharge input and D
is single-rail. Its values are those of D alone (0, then 1). PRE is high from the start,
falls at the start of each evaluation and rises at the start of each precharge, and D takes
the next value halfway through the precharge and is held through the evaluation after it.
This follows the rule that D must be stable from before PRE falls until after PRE rises
again. Its delays are taken from PRE's 50% point, and a fall in precharge must pass half the
supply before D moves, or the bench fails, because D's edge would otherwise move the fall.
D's change lands in the cycle of the value before it, so that value's energy holds the
charge of the D_n inverter.

## Kit pairs

| WDDL cell | True rail | False rail |
|---|---|---|
| wddl_and2_1 | and2_1 (A = A_T, B = B_T) | or2_1 (A = A_F, B = B_F) |
| wddl_and2_2 | and2_2, as wddl_and2_1 | or2_2, as wddl_and2_1 |
| wddl_ao21_1 | a21o_1 (A1_T, A2_T, B1_T on their own pins) | o21a_1 (A1_F, A2_F, B1_F on their own pins) |
| wddl_pre_1 | and2b_1 (A_N = PRE, B = D) | nor2_1 (A = D, B = PRE) |
| wddl_xor2_1 | a22o_1 (A1 = A_T, A2 = B_F, B1 = A_F, B2 = B_T) | a22o_1 (A1 = A_T, A2 = B_T, B1 = A_F, B2 = B_F) |

a22o_1 computes (A1 & A2) | (B1 & B2), so each of its pin pairs takes one product of the
rail's expression (t is `A_T*B_F+A_F*B_T` and f is `A_T*B_T+A_F*B_F`). The bench checks
every kit output against the same hand-written table as our cell, so a pair wired to the
wrong pins stops the run.

## Figures

| Figure | Unit | Meaning |
|---|---|---|
| `precharge_errors_CELL` | values | a rail above 10% of VDD at the end of the precharge after the value |
| `eval_errors_CELL` | values | at the end of evaluation, the rail that the table names not above 90% of VDD or the other not below 10%, or both rails above 50% at any time in the phase (design review S2) |
| `delay_CELL`, `delay_kit_CELL` | ps | worst 50% delay from the last input edge (wddl_pre_1: PRE's), over every value, rising in evaluation and falling in precharge |
| `delay_ratio_CELL` | | our worst over the pair's worst |
| `cap_true_CELL`, `cap_false_CELL` | fF | the extracted capacitors on Y_T and on Y_F, couplings to any net included |
| `rail_imbalance_CELL` | % | their difference over the larger |
| `energy_CELL_VALUE`, `energy_kit_CELL_VALUE` | fJ | VDD times the charge that the cell's own supply (VPWR and VPB) gives over the value's evaluation and the precharge after it |
| `ned_CELL`, `nsd_CELL` and the `_kit_` pair | % | (max - min) / max and sigma / mean of the energies over every value, sigma over the whole population |

A value with an error gives no delay, and the rest still do. The last line lists every
cell whose rail imbalance is above the stretch row's 5%, or says `none`.

The energy includes the leakage over the 3 ns cycle. At ss that is 0.1 to 0.2 fJ per ns,
so the energies are stated for this cycle time.

The bench fails, and prints no figure, when ngspice exits non-zero or prints an error,
when a measure is missing, printed twice or not a number, when a kit output has not
settled at the end of a phase, or when an expected rail of a value without errors does
not pass half the supply within its phase. Only a crossing measure may fail in ngspice,
and only for a value that already counts an error. With a largest step of 1 ps and a
53.1 ps slew, ngspice stops with "timestep too small" at a ramp corner, at both corners;
the bench then fails, and the tests use the 23 ps slew instead.

## Tests

tests/wddl.test reads fixture logs of one run each (tests/cases/wddl/and2_1.txt and
pre_1.txt) with single measures changed, and runs the bench on extracted and stand-in
cells. tests/wddl_hand.test compares two figures with a second calculation.

| Test | What it shows |
|---|---|
| wddl-edge-* | each threshold (10%, 90% and 50% of VDD) just inside and just past, on its own |
| wddl-glitch | a stand-in wddl_and2_1 (tests/cases/wddl/glitch.spice) whose true rail pulses while the false rail rises, and which ends right, counts one evaluation error |
| wddl-pre-data-pulse | the extracted wddl_pre_1 at tt, with D pulled low for 400 ps in the middle of value 1's evaluation, raises Y_F while Y_T is high and ends right, which counts one evaluation error |
| wddl-pre-data-late | the same cell with D rising 750 ps into value 0's evaluation ends with Y_T high, which counts one evaluation error |
| wddl-source-*, wddl-walk-pre, wddl-last-edge | PRE's and D's waveforms, D changing both ways in a table with two data inputs (tests/cases/wddl/two_data.truth), and delays from PRE's edge |
| wddl-pre-fall-* | a fall 1 ps before D's change is measured and one 1 ps after it stops the bench, for our cell and for the kit pair |
| wddl-deck-pre-kit, wddl-deck-xor-kit, wddl-new-cells | the kit pins of the two new pairs, and a run of the extracted wddl_pre_1 and wddl_xor2_1 at tt in which both cells and both pairs end right |
| wddl-kit-pairs-made | every kit cell that the bench names is in the Makefile's `KIT_PAIRS` |
| wddl-worst-* | two delays unequal in both orders give the larger, for rises and falls |
| wddl-empty, -missing, -garbled, -stub-* | an empty, incomplete or garbled log, and an ngspice that prints nothing or crashes, each fail |
| wddl-liberty-delay-miss | Y_F's rise from B_F at 0.023 ns and 9.4 fF agrees with the committed tt Liberty within 1% (130.4 against 130.5 ps), and its fall is 1.3% short (121.7 against 123.3 ps), a listed miss: B_F falls after 1.5 ns of evaluation, before the inner node of f's series pMOS has settled, while every Liberty edge starts from an operating point |
| wddl-kit-liberty | the kit's or2_1 in the same run agrees with the kit's own tt Liberty within 15% (132.6 against 122.8 ps rising, 259.9 against 234.2 ps falling); the kit's tables were not made from its extracted layout on a straight ramp |
| wddl-hand-rail-capacitance | wddl_and2_2's rails agree with a simulation of its capacitors alone within 0.01% |
| wddl-hand-energy | energy_wddl_and2_2_11 is within 20% of VDD^2 times the capacitance of Y_T and t (load, extracted, junction and gate); the hand count gives 89% |
| wddl-step, wddl-phase | wddl_ao21_1 at ss at a tenth of the step, and at twice the phase |

The hand count in wddl-hand-energy leaves out the short-circuit current of both stages
and the charge of the couplings from t to the inputs and to Y_T, which make up the rest.

## Fault

The A1 and B1 swap of wddl_ao21_1 (tests/faults/ao21_swap.patch) has a second [[fault]]
entry, `ao21_swap_eval`, which must fail `wddl_eval_wddl_ao21_1`.
