# Blocks

Our cells are placed and routed with OpenROAD-flow-scripts (ORFS, at `$FLOW_HOME`) on a
platform of our own in `blocks/platform`. The first block is keyadd, a single-rail 4-bit key
addition with parity, beside which the WDDL cells make a dual-rail carry, so that it holds
every row cell of the library. `make block` runs it after the cells and the typical Liberty
are built, and signoff's routed check judges its GDS.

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
| D[3:0] | input | data |
| K[3:0] | input | key |
| Y[3:0] | output | D ^ K |
| P | output | ^Y, the parity of Y |
| C_T, C_F | output | carry out of D[1:0] + K[1:0] as a WDDL pair (C_T is the carry, C_F its complement) |

`blocks/keyadd/keyadd.v` is written by hand and goes to the floorplan without synthesis
(`SYNTH_NETLIST_FILES`). Its comments give each group's function.

| Cell | Instances | Role |
|---|---|---|
| nand2_1 | 8 | D & K for each bit, and the four-NAND XOR of bits 0 and 1 |
| inv_1 | 8 | the sum bit from the XNOR (4), and the false rails of D[1:0] and K[1:0] (4) |
| oai21_1 | 6 | XNOR of D and K with B1 from the nand2_1, and a NOR (B1 tied high) in two XORs |
| buf_2 | 5 | output drivers of Y and P |
| wddl_and2_1 | 2 | c1 = D[0] & K[0] (gen_0) and g1 = D[1] & K[1] (gen_1) |
| wddl_and2_2 | 1 | p1 = D[1] \| K[1] (prop_1), an AND of the swapped rails |
| wddl_ao21_1 | 1 | the carry g1 \| p1 & c1, with A1 = p1, A2 = c1 and B1 = g1 |
| aoi21_1 | 1 | XOR of bits 2 and 3, as !((a & b) \| NOR(a, b)) |
| aoi31_1 | 1 | the last XOR, with A3 tied high so that its AND term is both halves' parity |
| conb_1 | 1 | HI for the tied inputs (LO is not used) |

The carry is static dual-rail logic with no precharge yet. The input ports serve as the true
rails, and an inv_1 on each of D[1:0] and K[1:0] makes the false rail. Inversion in WDDL is a
swap of the rails, so an OR is a WDDL AND that reads the false rails as its true inputs and
gives the OR on its Y_F. prop_1 is wired that way (A_T = !D[1], A_F = D[1] and Y_F = p1).
C_T and C_F are driven by the carry cell itself, with no buf_2. When wddl_pre_1 exists, it
takes the place of the inv_1 pairs.

The SDC (`keyadd.sdc`) times the ports against vclk, a virtual clock of 4 ns, with 1 ns of
input and output delay, a buf_2 driving every input and 10 fF on every output. The block is
combinational, so clock tree synthesis has nothing to do.

### Keeping the netlist

The flow removes buffers and repairs the design, and a row cell could then vanish. Before the
floorplan, `blocks/keyadd/dont_touch.tcl` connects the supply pins and then sets dont_touch
on every instance and every signal net. The order matters because `global_connect` passes
over a dont_touch instance (ODB-0383), and VPWR and VGND are left free because a dont_touch
supply net stops the power grid (ODB-0376). Port buffering is off, because the outputs have
their buf_2 already.

The flow then adds only taps and fill. `blocks/cellcount.tcl` compares the routed netlist with
the structural one, by cell and by instance name, and `make block` fails on any difference.
`make block` gives it `build/lef` as the library, the LEF folder that the flow itself reads.
A run without `dont_touch.tcl` showed what it prevents: the flow removed all five buf_2
(RSZ-0026) and split the tie into three conb_1, one per load. The two sizes of the WDDL AND
need the same care, because the resizer would otherwise swap wddl_and2_1 and wddl_and2_2 to
whichever suits each load.

### Floorplan and flow settings

| Item | Value |
|---|---|
| Die | 36.80 x 40.80 um |
| Core | 27.60 x 32.64 um at (4.60, 4.08), eight rows |
| Seeds and limits | `OR_SEED = 7`, `DETAILED_ROUTE_END_ITERATION = 20` |
| Threads | `NUM_CORES = 2` |

The core edges sit on multiples of the site width and of the row height, because the
floorplan snaps a lower edge that is not a multiple of 4.08 um up to the next one
(IFP-0028). The core grew from six rows to eight when the WDDL carry came in. On six rows
the cells and taps fill 67%, above the platform's `PLACE_DENSITY` of 0.60, and a trial run
showed global placement raising its target to 0.67 with a warning (GPL-0302). It still
routed, but we would rather keep the density that the platform sets.

The flow gets two threads on any machine. On eight threads, global placement took 8 to 10 s
while two ngspice jobs shared the machine, against 0.5 s on two threads or on an idle
machine, and the placement is the same in every case.

### Results

These are from `make block` on this machine with the WDDL carry in the netlist and the three
WDDL cells in the tt Liberty, with the result checked by
`signoff run signoff/wolay.toml --only routed -v`.

| Figure | Value |
|---|---|
| Instances | 34 logic cells as in the netlist, 10 tap_1, 237 fill_1 (281 in all) |
| Core area | 900.86 um2 |
| Utilisation | 50.6% (456.06 um2 of cells and taps) |
| Detailed routing | 0 violations, after 4 iterations (20, 18, 26, then 0) |
| signoff routed | every row cell used, DRC clean in Magic and KLayout, LVS 173 devices |
| Worst path at tt | 0.827 ns, K[3] to P through 8 cells (slack 1.173 ns) |
| Worst carry path at tt | 0.393 ns, K[1] to C_F through rail_k1, gen_1 and carry (slack 1.607 ns) |

The worst path is OpenSTA's (`sta`) on `6_final.v` with `build/lib/wolay__tt_025C_1v80.lib`,
`keyadd.sdc` and the flow's `6_final.spef`, less the 1 ns input delay.

| Run | Whole `make block` | Flow steps alone |
|---|---|---|
| 8 cores, single-rail block | 57 to 59 s | 24 to 27 s |
| `taskset -c 0,1`, single-rail block | 54 to 57 s | 23 to 26 s |
| `taskset -c 2-7`, with the WDDL carry | 43.6 to 45.2 s | 19.7 to 20.1 s |

Each range is two runs. The first two rows were taken while other jobs shared the machine,
and the last with a load average under 1 after its second run. The slower of those two runs
also rebuilt the layouts (about 1 s). The flow steps are the sum of the `Elapsed time` lines
in the flow's logs, and the rest of `make block` is the flow's own make and Python start-up
between steps. Routing (4.6 to 5.8 s with the carry), global routing, the GDS merge and the
final report take most of the steps' time. Runs give the same database, because the flow has
two threads either way and the seed is fixed.

## Testbench

`blocks/keyadd/keyadd_tb.v` applies all 256 values of D and K, waits 10 ns after each and
compares Y, P, C_T and C_F with `!==`, so an X or Z output counts as a mismatch. The
expected carry is bit 2 of the 3-bit sum D[1:0] + K[1:0], worked out in the testbench, and
both rails are checked (C_T against the carry, C_F against its complement). A vector counts
once however many outputs are wrong. `tclsh blocks/keyadd/simulate.tcl [NETLIST]` compiles
the testbench in Icarus Verilog with the models in `views/verilog` (`-models DIR` names
another folder) and the routed `6_final.v` unless another netlist is named. It prints
`mismatches = N` and exits 0 when N is 0, 1 when it is not, and 2 when the run could not
count all 256 values.

Two planted faults are applied to a copy of the netlist by `tests/block.test`:

| Patch | Change | Mismatches |
|---|---|---|
| `tests/faults/keyadd_wrong_gate.patch` | the aoi21_1 of bits 2 and 3 becomes an oai21_1, so P is wrong | 128 |
| `tests/faults/keyadd_rail_swap.patch` | gen_0 reads D[0] with its rails swapped, so C_T and C_F are wrong where K[0] = 1 and exactly one of D[1] and K[1] is 1 | 64 |

The same file runs the testbench on the structural and the routed netlists, and the cell
count and the LEF merge on small cases in `tests/cases/block`.

The locked spec row keyadd_function asks for this testbench's count. signoff runs a command
bench at each corner and drops its figures unless it reads `$SIGNOFF_NETLIST`, the extracted
cells, which a Verilog simulation has no use for. The row therefore stays in
`signoff/pending` as a tool row, and `tests/block.test` (routed-bench) stands in for it.
