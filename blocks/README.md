# Blocks

Our cells are placed and routed with OpenROAD-flow-scripts (ORFS, at `$FLOW_HOME`) on a
platform of our own in `blocks/platform`. The block is keyadd, a dual-rail 4-bit key
addition with parity in WDDL, with a completion and an alarm output in static cells, so that
it holds every row cell of the library. `make block` runs it after the cells and the typical
Liberty are built, and signoff's routed check judges its GDS.

## Platform

The platform describes the 4.08 um template to the flow. The design's `config.mk` points
`PLATFORM_DIR` at it.

| Item | Setting |
|---|---|
| Site | `wolay_site`, 0.46 x 4.08 um |
| Tracks | li1 and met2 on 0.46 um, met1 on 0.34 um (12 a row), met3 0.68 um, met4 0.92 um, met5 3.40 um |
| Routing | met1 to met5. Pins are on li1 and are reached through mcon from met1 |
| Power grid | met1 followpins 0.48 um wide on every row edge, so each net repeats every 8.16 um; met4 straps 1.6 um at 13.8 um pitch and met5 straps 1.6 um at 13.6 um pitch |
| Nets | VPWR (VPWR and VPB pins) and VGND (VGND and VNB pins) |
| Taps | tap_1 by `tapcell -distance 13` |
| Filler, tie, buffer | fill_1, conb_1 (HI and LO), buf_2 |
| Liberty | `build/lib/wolay__tt_025C_1v80.lib` |
| GDS | every `build/gds/*.gds` |

Files that belong to the kit or to the flow are copied into `build/block/platform` by
`make block` and are never committed: the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`),
and sky130hd's `setRC.tcl`, `rcx_patterns.rules`, `.lyt` and `.lyp` from `$FLOW_HOME`. The
flow hands `SC_LEF` to a single `read_lef`, so `blocks/platform/merge_lef.tcl` writes one LEF
with the site first and then every cell. Detailed placement sources `setRC.tcl` from
`PLATFORM_DIR` by name, so the platform's own `setRC.tcl` only sources the copy.

The flow's `make lvs` does not run as installed, so the block's LVS is signoff's routed check.

## keyadd

| Port | Direction | Function |
|---|---|---|
| D[3:0], K[3:0] | input | data and key, single-rail, held while PRE is low |
| PRE | input | precharge while high, evaluation while low |
| Y_T[3:0], Y_F[3:0] | output | Y = D ^ K |
| P_T, P_F | output | ^Y, the parity of Y |
| C_T, C_F | output | carry out of D[1:0] + K[1:0] |
| ZH_T, ZH_F | output | Y[3:2] = 00, the upper half of the zero flag of Y |
| DONE | output | high when every output pair has one rail high |
| ALARM | output | high when some output pair has both rails high |

While PRE is high, each wddl_pre_1 holds both of its rails low, so every pair in the block is
low and DONE is low. When PRE falls, each wddl_pre_1 raises the rail that its D selects, and
the evaluation runs through the WDDL gates until every pair has exactly one rail high. DONE
then rises. When PRE rises again, the rails fall back to low in the same order. D and K must
not change from before PRE falls until after PRE rises (design review S2). A change during
evaluation swaps the rails of its wddl_pre_1, so the outputs follow the new value while DONE
stays high. ALARM shows an output pair held with both rails high, such as a stuck rail, and
it was seen to stay low when D[0] changed during evaluation, so it is no detector of such a
change. It stays low in normal operation.

`blocks/keyadd/keyadd.v` is written by hand and goes to the floorplan without synthesis
(`SYNTH_NETLIST_FILES`). Its comments give each group's function.

| Cell | Instances | Role |
|---|---|---|
| wddl_pre_1 | 8 | D and K into WDDL pairs, precharged by PRE (pre_d0 to pre_k3) |
| wddl_xor2_1 | 7 | Y = D ^ K (sum_0 to sum_3), and the parity tree (parity_low, parity_high, parity) |
| wddl_and2_1 | 2 | c0 = D[0] & K[0] (gen_0) and g1 = D[1] & K[1] (gen_1) |
| wddl_ao21_1 | 1 | the carry g1 \| y1 & c0, with A1 = Y[1] from sum_1 |
| wddl_and2_2 | 1 | ZH = !y2 & !y3, an AND that reads the false rails of Y[3:2] on its true inputs (zero_high) |
| buf_2 | 1 | PRE to the eight wddl_pre_1 (pre_buffer) |
| conb_1 | 1 | HI at the head of the DONE chain, LO on aoi31_1's B1 |
| oai21_1 | 7 | one link of the DONE chain per output pair, !((T \| F) & valid) |
| inv_1 | 9 | the running AND after each DONE link (7), and both rails of Y[0] and Y[2] high (2) |
| nand2_1 | 5 | !(T & F) of Y[0], Y[2], ZH and C, and the OR of the ZH and C conflicts |
| aoi21_1 | 3 | !((T & F) \| conflict) for Y[1], Y[3] and P |
| aoi31_1 | 1 | ALARM, a three-input NAND of the quiet nets of Y[1:0], Y[3:2] and P, C, ZH (B1 tied low) |

Inversion in WDDL is a swap of the rails, so an AND of inverted inputs is a WDDL AND that
reads each pair the other way round. zero_high is wired that way (A_T = Y_F[2], A_F =
Y_T[2]). The full flag of Y = 0 needs wddl_and3_1, which would take !y0, !y1 and ZH. The
carry uses the XOR of bit 1 as its propagate term. With g1 covering D[1] = K[1] = 1, the
XOR and the OR give the same carry, and sum_1 already makes it.

Apart from buf_2 and conb_1, DONE and ALARM are the only static logic in the block. DONE is
a chain of seven oai21_1 and inv_1 links, one per output pair, with the pairs that settle last
(ZH, C and P) at its end. ALARM comes from a tree of nand2_1, inv_1 and aoi21_1 that ends in
aoi31_1. Every net in both is a monotonic function of the rails, so in normal operation
neither output glitches while the rails rise or fall.

The WDDL gates drive their output ports themselves, with no buf_2. A buffer would have to go
on both rails of a pair to keep the pair balanced, fourteen buf_2 for a 10 fF load that
the gates meet with slack to spare.

### The single-rail reference

`blocks/keyadd/keyadd_single.v` (module keyadd_single) is the block as it was before the
dual-rail cells: Y = D ^ K and P in static cells, with the carry in the first WDDL cells on
rails that inv_1 makes from D and K, and no precharge. It does not go through the flow. We
keep it so that the dual-rail block's energy can be compared with a single-rail one.

### Timing constraints

`keyadd.sdc` times the ports against vclk, a virtual clock of the logic around the block with
a 4 ns period, and gives every input and output 1 ns of delay, which leaves 2 ns to the
block. PRE is an input like D and K here. The rule that holds D and K stable while PRE is low
is not constrained yet, and it stays in `signoff/pending` until the SDC and the block's
function bench state it. We tried PRE as a real clock: PRE reaches no flop, TritonCTS
followed it through the combinational cells and crashed (signal 11) at an output port, so
that form needs the clock taken out around clock tree synthesis.

### Keeping the netlist

The flow removes buffers and repairs the design, and a row cell could then vanish. Before the
floorplan, `blocks/keyadd/dont_touch.tcl` connects the supply pins and then sets dont_touch
on every instance and every signal net. The order matters because `global_connect` passes
over a dont_touch instance (ODB-0383), and VPWR and VGND are left free because a dont_touch
supply net stops the power grid (ODB-0376). Port buffering is off, because a buffer on one
rail of a pair would unbalance it.

The flow then adds only taps and fill. `blocks/cellcount.tcl` compares the routed netlist with
the structural one, by cell and by instance name, and `make block` fails on any difference.
`make block` gives it `build/lef` as the library, the LEF folder that the flow itself reads.
A run of the single-rail block without `dont_touch.tcl` showed what it prevents: the flow
removed all five buf_2 (RSZ-0026) and split the tie into three conb_1, one per load. The two
sizes of the WDDL AND need the same care, because the resizer would otherwise swap
wddl_and2_1 and wddl_and2_2 to whichever suits each load.

### Floorplan and flow settings

| Item | Value |
|---|---|
| Die | 48.76 x 48.96 um |
| Core | 39.56 x 40.80 um at (4.60, 4.08), ten rows |
| Placement density | `PLACE_DENSITY = 0.65` |
| Seeds and limits | `OR_SEED = 7`, `DETAILED_ROUTE_END_ITERATION = 20` |
| Threads | `NUM_CORES = 2` |

The core edges sit on multiples of the site width and of the row height, because the
floorplan snaps a lower edge that is not a multiple of 4.08 um up to the next one
(IFP-0028). The cells (970 um2) and 18 taps fill 62% of the core. That is above the
platform's `PLACE_DENSITY` of 0.60, which global placement would raise to 0.63 with a
warning (GPL-0302), so keyadd sets 0.65 itself.

The flow gets two threads on any machine. On eight threads, global placement took 8 to 10 s
while two ngspice jobs shared the machine, against 0.5 s on two threads or on an idle
machine, and the placement is the same in every case.

### Results

These are from a trial of the flow with a stand-in tt Liberty, in which wddl_pre_1 and
wddl_xor2_1 had wddl_and2_1's arcs under their own functions, LEF areas and pins. The GDS
was checked by `signoff run signoff/wolay.toml --only routed -v`.

| Figure | Value |
|---|---|
| Instances | 46 logic cells as in the netlist, 18 tap_1, 325 fill_1 (389 in all) |
| Core area | 1614.05 um2 |
| Utilisation | 62% (1004 um2 of cells and taps) |
| Detailed routing | 0 violations, after 4 iterations (20, 12, 11, then 0) |
| signoff routed | every row cell used, DRC clean in Magic and KLayout, LVS 385 devices |
| Worst path at tt | 1.33 ns from PRE's fall to DONE through 17 cells (slack 0.67 ns) |
| `make block` | 78 s on 8 cores and 76 s under `taskset -c 0,1`, with a load average of 2.5 to 3 from other jobs (flow steps 43.7 and 42.5 s) |

The worst path is the one in the flow's final report (`6_finish.rpt`). The flow steps are the
sum of the `Elapsed time` lines in the flow's logs, and the rest of `make block` is the
flow's own make and Python start-up between steps. Detailed routing (15.7 s), global
routing with its pin access (10.1 s), the GDS merge and the final report take most of the
steps' time. Runs give the same database, because the flow has two threads either way and
the seed is fixed.

## Testbench

`blocks/keyadd/keyadd_tb.v` walks all 256 values of D and K. Each value starts with PRE
high, changes D and K 5 ns into the precharge, and checks the outputs 5 ns later. PRE then
falls and the outputs are checked 10 ns later.

| Phase | Expected |
|---|---|
| precharge | every rail low, DONE low, ALARM low |
| evaluation | the rail of each pair that its value selects high and the other low, DONE high |
| throughout | ALARM low |

The expected carry is bit 2 of the 3-bit sum D[1:0] + K[1:0], and ZH is expected high when
Y[3:2] is 00. Every compare uses `!==`, so an X or Z output counts as wrong. ALARM is
watched between the samples as well, so a pulse that has gone by the next sample still
counts against its value. The first 10 ns, while the netlist settles from X, count against
no value. A value counts once however many outputs are wrong, and the first eight wrong
values are printed with their phase.

`tclsh blocks/keyadd/simulate.tcl [NETLIST]` compiles the testbench in Icarus Verilog with
the models in `views/verilog` (`-models DIR` names another folder) and the routed
`6_final.v` unless another netlist is named. It prints `mismatches = N` and exits 0 when N is
0, 1 when it is not, and 2 when the run could not count all 256 values.

Two planted faults are applied to a copy of the netlist by `tests/block.test`:

| Patch | Change | Mismatches |
|---|---|---|
| `tests/faults/keyadd_wrong_gate.patch` | parity_high becomes a wddl_and2_1, so P is wrong wherever Y[3:2] is not 00 | 192 |
| `tests/faults/keyadd_rail_swap.patch` | gen_0 reads D[0] with its rails swapped, so C_T and C_F are wrong where K[0] = 1 and exactly one of D[1] and K[1] is 1 | 64 |

Both leave every pair with one rail high, so DONE and ALARM do not see them, and only the
values do. The same file runs the testbench on the structural and the routed netlists and
on behavioural netlists with one fault each (a wrong rail in either phase, DONE late or
early, an ALARM pulse in either phase, ALARM held high, an undriven rail), and the cell
count and the LEF merge on small cases in `tests/cases/block`.

The locked spec row keyadd_function asks for this testbench's count. signoff runs a command
bench at each corner and drops its figures unless it reads `$SIGNOFF_NETLIST`, the extracted
cells, which a Verilog simulation has no use for. The row therefore stays in
`signoff/pending` as a tool row, and `tests/block.test` (routed-bench) stands in for it.
