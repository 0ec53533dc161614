Design review
=============

The findings against the plan are kept here in seven sets. The first came with the plan
itself, in its design review. The second is a set of cases found later by reading the plan
and the specification, with nothing simulated. The step 2, step 3 and step 5 sets are the
reviews of the plan held before those steps were filed. The complex-gates set holds cases met while the
complex gates were built, each shown by the build or test named in its row, and the
characterisation set cases found in the committed Liberty. Each row below gives the failing
case, how bad it is, what was done about it, the test or run that shows it, and where it
stands. A row stays open until the named step has landed and its test runs in CI.

Severity is *high* where the library would be wrong or the build would stop, *medium* where a
fault could pass sign-off unseen, and *low* where only time or tidiness suffers.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - One fold count per stage splits aoi21_1's 0.42 um B1 nMOS into fingers under the least
       width, because its 2.95 um pMOS devices need two fingers.
     - high
     - Each device folds by its own count (``wolay::fold``), and the nwell edge is placed so
       that the p row holds Wref,p in one finger (``wolay::rules::place_rows``). A literal
       spans its wider device's fingers, the other row's extra columns are empty, and inner
       nets left in pieces are strapped in met1.
     - ``tests/folding.test``: the folds of aoi21_1, aoi31_1 and a three-high pMOS stack (no
       finger under 0.42 um, fingers summing to W, every piece of an inner net on its
       strap); signoff drc, lvs and the devices rows for aoi21_1, oai21_1 and aoi31_1.
     - done
   * - 2
     - An n-tap under a full-width PSDM row is written as a p-tap, so tap_1 would leave the
       well untied.
     - high
     - tap_1 draws NSDM and PSDM as islands the width of the cell around its taps, meeting
       the logic cells' opposite implants at its sides.
     - signoff drc, lvs and abutment of tap_1 with every cell in every flip (``make test``).
     - done
   * - 3
     - Magic writes areaid.standardc only for scnfet and scpfet, so our cells would carry
       no 81/4 and nothing would notice.
     - medium
     - ``wolay/paint.tcl`` sets MASKHINTS_STDCELL to the outline of every cell.
     - ``tests/gds.test``: 81/4 covers each outline, a copy without it is caught, and the
       extracted devices are still nfet_01v8_lvt and pfet_01v8.
     - done
   * - 4
     - Datasheets built from a sign-off report that a clean clone lacks, and Verilog that no
       check compares.
     - medium
     - Nothing ``make`` builds reads a report. Every committed view is named in
       ``[[rebuilt]]``. The LEF, Liberty and Verilog views are now, and the datasheets will
       be.
     - signoff rebuilt on a clean clone.
     - done for LEF, Liberty and Verilog, open for the datasheets (step 4)
   * - 5
     - With one front end for both views, a pull-up copied from the pull-down passes LVS,
       and so does a precedence slip.
     - high
     - ``wolay/schematic.tcl`` has its own parser, dual and series rule. The pull-up fault
       goes into both paths and is caught by the static-current rows, and a precedence slip
       in the layout path alone must fail lvs.
     - ``tests/parser.test``, ``tests/networks.test`` and ``tests/schematic.test``; the
       [[fault]] entries pull_up_copy_aoi21_1 and pull_up_copy_aoi31_1 (caught by the
       static_idd rows) and precedence_slip (caught by lvs of aoi21_1).
     - done
   * - 6
     - Six dual-rail cells built on a template that no router has tried.
     - medium
     - The central cells, Liberty, Verilog and a first routed block come before the WDDL set.
     - signoff routed on the single-rail keyadd block, which uses every row cell.
     - done
   * - 7
     - Characterising all cells in one circuit with ``alterparam`` and ``reset`` takes 34 to
       93 minutes a corner.
     - medium
     - One instance, source and load per arc, all arcs in the same transients, ``alter`` only.
     - Characterisation time on 8 and 2 cores in the README.
     - done
   * - 8
     - A block and a characterisation of their own for each later group push CI past 60
       minutes.
     - low
     - One routed block and one characterisation session hold every group.
     - CI time at each step that adds a configuration.
     - open (step 5)
   * - F1
     - nfet_01v8_lvt under 0.42 um has no model, and the 0.36 um standard-cell exemption
       does not reach it.
     - high
     - ``nfet_least`` in the rule table is 0.42 um, and Wref,n is that width.
     - The Wref sweep and every extracted netlist simulate (``tests/wref.test``).
     - done
   * - F2
     - signoff extracts only a layout that matches its schematic, so a fault planted in the
       layout alone never reaches a bench.
     - medium
     - Faults meant for a bench are planted where both paths read them.
     - The pull-up fault and the nand_as_nor fault, both [[fault]] entries.
     - done

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1
     - Swapping A1 and B on both rails of wddl_ao21_1 keeps LVS clean, the networks dual and
       the rails complementary, and the generated Verilog agrees, so no planned check sees
       that Y_T rises at A1=1, A2=0, B=0. A wrong single-rail description passes the same way.
     - high
     - Each cell gets a truth table written by hand in ``tests/cases/truth``, never read from
       ``cells/``. The truth bench simulates the extracted netlist at every vector, at every
       corner. For the WDDL cells a vector counts as an evaluation error unless the expected
       rail is above 90% of VDD and the other below 10%, and the swap fault is planted on
       both rails.
     - spec rows truth_CELL for every built logic cell, the WDDL cells' dual-rail tables
       included, and the faults nand_as_nor and ao21_swap, which fail truth_nand2_1 and
       truth_wddl_ao21_1. The dual-rail bench (benches/wddl) reads the same tables for its
       evaluation errors, and the second ao21_swap entry, ao21_swap_eval, fails
       wddl_eval_wddl_ao21_1 with 2 values at each corner; tests/wddl.test holds each
       threshold just inside and just past.
     - fixed for the built cells, wddl_and2_1, wddl_and2_2, wddl_ao21_1, wddl_pre_1 and
       wddl_xor2_1 included; wddl_and3_1 gets its table when it is built
   * - S2
     - With data launched by the edge that ends precharge, wddl_pre_1's false rail rises and
       then falls while the true rail rises, so both rails rise in one evaluation.
     - high
     - The rule is that data at wddl_pre_1 must be stable from before precharge ends until
       the next precharge begins. It goes into the cell's datasheet and the block's
       constraints, and the dual-rail bench counts any evaluation in which both rails of a
       pair are above 50% of VDD at once.
     - The dual-rail bench counts it: in tests/wddl.test, wddl-glitch runs a stand-in
       wddl_and2_1 whose true rail pulses while the false rail rises and which ends right,
       and sees one evaluation error. The key-add testbench and the rule in the datasheet
       and the SDC follow in steps 3c and 3e.
     - bench done for the built cells; the rule at wddl_pre_1 is listed in
       ``signoff/pending``

Step 2 review
-------------

These are findings 9 to 13 of the step 2 review of the plan (characterisation, Liberty and
Verilog, buf_2 and conb_1, the platform and the first block).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 9
     - The flow's remove_buffers deletes buf_2 on internal nets and repair_design swaps cells
       to the size that suits their load, so a row cell can vanish from the routed block.
     - high
     - Every instance of the structural netlist is dont_touch before the floorplan.
     - ``tests/block.test`` (routed-count): each cell's instances in keyadd's routed netlist
       against ``blocks/keyadd/keyadd.v``, by cell and by instance name, also run at the end
       of ``make block``; signoff routed on keyadd, which uses every row cell.
     - done
   * - 10
     - One block for every configuration cannot pass LVS, because each configuration's
       routed check takes subcircuits only from its own cells.
     - medium
     - Each configuration signs off a block of the row cells it lists.
     - The later configurations' routed checks.
     - open (step 5)
   * - 11
     - A generator that wrote over the committed views would make signoff's rebuilt check
       compare a file with itself.
     - medium
     - Generators write under build/, and only ``make views`` copies into views/.
     - [[rebuilt]] entries for views/lef, views/lib and views/verilog against build/.
     - done for LEF, Liberty and Verilog, open for the datasheets (step 4)
   * - 12
     - At the default gmin of 1e-12 S, inv_1's leakage at A = 0 at tt is about three times
       a lone off nfet_01v8_lvt's, and signoff re-simulates with the same options.
     - medium
     - The [spice] options of signoff/wolay.toml set gmin=1e-15, and the characteriser uses
       them as they are.
     - ``tests/char.test``: inv_1 at A = 0 against a lone 0.42 um nfet_01v8_lvt within 1.35
       at gmin=1e-15, and outside it at the default.
     - done
   * - 13
     - The characterisation budget counted transients, while time goes with arc instances
       times grid points.
     - low
     - Each grid point's transient ends once its slowest arc has settled. The leakage
       states are taken from each cell's first arc instance, held at every vector by
       operating points, because 40 leakage instances of their own stayed in every
       transient and took about two thirds of it (9 min 15 s a corner with them).
     - Characterisation time per corner in the README, on 8 cores and under
       ``taskset -c 0,1``.
     - done

Step 3 review
-------------

These are findings 14 to 18 of the step 3 review of the plan (the WDDL cells, the dual-rail
bench and the dual-rail block).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 14
     - An input that reaches gates in two stages (each of wddl_xor2_1's four inputs,
       wddl_pre_1's D and PRE) must cross a stage's riser, which leaves no room for met1.
     - high
     - A cell with such inputs is placed by ``wolay::place_shared``. Every order of its
       stages is tried with every join side, narrowest first. An output whose contacts sit
       beside its join is joined in li1 in the break or margin, and leaves met1 free there.
       Every other output takes a strap level in each row for its met1 riser. The router
       (``wolay::route_cell``) gives each shared input and each internal net one met1 track,
       with a jog and an mcon at every pad, and keeps m1.2 between nets, rails and straps,
       so nets pass a riser above or below it. A cell that no placement routes stops with
       the cell, a stage and the nets in the way named.
     - ``tests/route.test``: wddl_pre_1 at 15 sites and wddl_xor2_1 at 24 sites with the
       track of every net, every pad reached, no two nets closer than m1.2, and three AOI22
       stages sharing four inputs, which must stop; signoff drc, abutment, lvs, pex, lef and
       original of both cells.
     - done
   * - 15
     - Every arc instance carries the whole cell, so the WDDL set with one instance per arc
       would take about 21 minutes of characterisation on 2 cores.
     - medium
     - A cell whose halves share no input gives each instance one arc of each half. The
       false-rail arc's input switches half a window after the true-rail arc's, so each
       arc's energy is taken over its own half windows, and the side states cover the
       output's own half only. wddl_and2_1 and wddl_and2_2 need 2 instances each and
       wddl_ao21_1 needs 5, against 4, 4 and 10 with one instance per arc.
     - ``tests/char.test``: the pairing, and a shared run of wddl_and2_1 whose energies,
       delays and leakage agree with the same arcs simulated alone; ``make char`` under
       ``taskset -c 0,1``, 2 min 32 s for the nine cells (24 instances, 250 devices) and
       6 min 37 s with the three WDDL cells (33 instances, 415 devices), in
       ``char/README.md``.
     - done: wddl_xor2_1's eight arcs each carry the ``when`` of their one legal side state
       (8 instances, not 24) and wddl_pre_1 has 4; ``make char`` with all fourteen cells
       (45 instances, 695 devices) took 43 min 28 s inside ``.ci/run`` under
       ``taskset -c 0,1``, far above the 11 minutes planned. With the steps taken from the
       measured edges it took 18 min 55 s against bf44344's 36 min 37 s, side by side on a
       quiet machine, and 17 min 18 s inside ``.ci/run`` (commit c588d90). It is still
       above the plan and listed in ``signoff/pending``
   * - 16
     - wddl_pre_1's single-rail D_n inverter switches with the data, so the block's energy
       spread would mostly measure it and hide a rail imbalance.
     - medium
     - The WDDL gates get a supply source of their own in the block's transistor-level
       bench, and their spread is the figure.
     - A test that adds one capacitor to a single rail and sees the WDDL spread rise.
     - open (step 3e)
   * - 17
     - signoff's routed check needs the block to use every row cell, so adding WDDL cells to
       the library without the block would leave routed failing for three landings.
     - high
     - The three WDDL cells join keyadd with a stated function each, fed with dual-rail
       pairs made by inv_1 from D and K: the carry out of D[1:0] + K[1:0] from two
       wddl_and2_1 (D0 & K0, D1 & K1), one wddl_and2_2 on swapped rails (D1 | K1) and one
       wddl_ao21_1, on the ports C_T and C_F.
     - signoff routed on keyadd with every row cell; ``blocks/cellcount.tcl`` and the Icarus
       testbench over all 256 values (``tests/block.test``).
     - done
   * - 18
     - The plan gave aoi21_1's pMOS as 2.84 um, while with Wref,p = 1.475 um it is 2.95 um.
     - low
     - Corrected in the plan.
     - ``tests/folding.test`` carries 2.95 um for aoi21_1's and aoi31_1's pMOS.
     - done

Step 5 review
-------------

These are findings 19 to 23 of the step 5 review of the plan (the WDDL register, the SABL
gates and balanced routing). None of step 5 is built yet, so every row is open and names the
step that closes it. The three parts stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 19
     - ``make char`` took 23 minutes of a 32-minute ``.ci/run`` for 695 devices (main
       bf44344, ``taskset -c 0,1``). Sixteen register probes (1,056 devices) in the shared
       transient would add about as much again, and a configuration of its own for each
       later group another 20 minutes, past the 60 minutes.
     - medium
     - Step 5 lands only after the characterisation repair cuts ``make char`` to a third.
       Every step 5 cell joins the one configuration (finding 21). The register's constraint
       search is a counted bisection after the grid on a few probes, whose number a trial at
       ss sets before the register lands.
     - The side-by-side ``make char`` ratio of the characterisation repair, in the README;
       the register's trial at ss and its CI time under ``taskset -c 0,1``.
     - open (the characterisation repair, then step 5a)
   * - 20
     - With ``legal = "!(D_T&D_F)"`` signoff clocks in D = 00. Both masters then hold 0 and
       the cell gives Q = 00, while ``IQN&!CLK`` says that Q_F is 1, so the logic check fails
       a correct wddl_dff_1.
     - high
     - The configuration states ``legal = "D_T ^ D_F"``, the constraint arcs are launched with
       both rails switching together, and the 00 capture is a stated case of the register
       bench (Q stays 00 through the next evaluation).
     - signoff logic and arcs of wddl_dff_1; the register bench's 00 case.
     - open (step 5a)
   * - 21
     - A configuration of its own for the register or the SABL gates must include the locked
       limits, whose rows name the main cells and benches, and the register's block needs
       wddl_xor2_1, which that configuration would not list, so its routed LVS fails.
     - high
     - Every step 5 cell joins ``signoff/wolay.toml`` and the key-add block (a register bank
       on Y, the parity through SABL gates). ``tests/run`` builds the groups in order and
       stops before a later group when an earlier build fails.
     - signoff routed with every row cell at each step 5 landing.
     - open (steps 5a and 5b)
   * - 22
     - A schematic sabl_and2_1 gave an energy deviation of 2.2% to 5.0% at tt, depending on
       the DPDN's sizes, and removing the cross connection lowered it. An energy row would
       fail a correct cell and pass the fault, because the spread comes from the sense
       amplifier's decision time.
     - medium
     - The fault is caught by a row of our own that holds every DPDN inner node within 50 mV
       of ground at the end of each evaluation (without the cross connection, m stays near
       -0.2 V at A = B = 0). The energy spread is a stretch row set from the first built
       cell.
     - The inner-node row and the [[fault]] entry for the removed cross connection.
     - open (step 5b)
   * - 23
     - The routed SPEF holds wire capacitance only (pair differences of 0.13 to 1.19 fF),
       while one inv_1 input is 2.72 fF. A balancing load sized from the wires overshoots
       (d[0] goes from 21% one way to 61% the other), and the largest real difference is in
       the pins (wddl_ao21_1's B1_T at 4.57 fF against B1_F at 3.31 fF).
     - medium
     - Balance the total load of each rail (wire, sink pins from the Liberty, the driver's
       output), with load units of at most 5% of the lightest rail, and keep a load only when
       it shrinks the pair's difference. A row of our own holds the balanced route's largest
       imbalance at or under the default's.
     - ``make block BALANCE=1`` printing both routes side by side in one run, and its row.
     - open (step 5c)

Complex gates
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - C1
     - In aoi21_1's n row, A1 (0.84 um) and B1 (0.42 um) share a contact. The diffusion must
       step between them, and a step beside the wider gate leaves it less diffusion than
       poly.7 asks for.
     - high
     - Unequal gates never share a contact. An empty column of either literal is placed
       between them, or else a spacer column, and the order search prefers fewer spacers.
       An empty column takes the height of its lower neighbour.
     - ``tests/folding.test`` (empties and heights in both orders); signoff drc on aoi21_1
       and aoi31_1, which has one spacer.
     - done
   * - C2
     - Only two met1 strap levels fit over the n row, because contact li1 must stay li.3
       below the lower gate pads. nand3 (``A*B*C``) folds its 1.26 um stack in two, and its
       two inner nets and the output then need three overlapping straps in every order.
     - high
     - The order search refuses orders whose straps do not fit and stops with an error.
       wddl_and3_1 has this stack, so it needs another way to join its pieces before it
       can be built.
     - ``tests/folding.test`` strap-too-many.
     - open, listed in ``signoff/pending`` (step 3)
   * - C3
     - The planted precedence slip turns aoi31_1 into ``A1*A2*(A3+B1)``, which has the
       stack of C2, so a whole rebuild under the fault stops.
     - low
     - The fault's build remakes aoi21_1 alone, which is the cell its lvs item names.
     - The [[fault]] entry precedence_slip.
     - done

Characterisation
----------------

These are cases found by comparing the committed Liberty with ngspice runs of our own, at a
finer time step or from a settled state, on the same extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - K1
     - At 1.5 ns into the least load the largest step was 7% of the input ramp over ten,
       17.5 ps, while buf_2's and the WDDL cells' outputs switch in 40 to 50 ps whatever the
       ramp. Their 20% to 80% edges fell across two or three time points, and the tt
       Liberty held their transitions up to 8.7% long (buf_2's rising X at 1 fF, 50.0 ps
       against 46.7 ps at a tenth of the step).
     - high
     - The largest step is a tenth of the fastest output edge at the grid point. Every row
       after the first takes it from the least transition measured at the next faster slew
       and the same load, over 0.6 and with a margin of 0.75, and a point whose own fastest
       edge holds fewer than ten steps runs again (``char::measured_edge``,
       ``char::run_point``). The first row takes the model of ``char::fastest_edge``.
     - ``tests/char.test`` (char-step-converged: buf_2, oai21_1 and every WDDL cell at
       1.5 ns into the least load, 0.2821 ns into the largest and 0.01 ns into the least,
       against a tenth of the step, within 1% or 0.5 ps; char-step-rule and
       char-measured-edge for the rule); the whole characterisation at a tenth of the step
       (``char/converge.tcl``), in the README.
     - done
   * - K2
     - At 0.2821 ns into 185 fF the step follows the output (93.5 ps), while a WDDL cell's
       first stage follows the 0.47 ns ramp and switches in about 90 ps, within one step.
       Eight delays of the WDDL cells at tt come out 1.0% to 1.3% off a run at a tenth of
       the step, within the specification's 5%.
     - low
     - A PWL source of its own puts corners at a quarter, a half and three quarters of every
       input ramp. ngspice places a time point at each corner and shortens the steps after
       it, so the first stage's edge is crossed in short steps. In a run of wddl_and2_1 and
       wddl_ao21_1 alone at that point the worst delay moved from 1.33% to 0.33% off a tenth
       of the step, in the same time.
     - ``tests/char.test`` (char-step-converged holds every WDDL cell at that point within
       1% or 0.5 ps of a tenth of the step); the whole characterisation at a tenth of the
       step, in the README.
     - done
   * - K3
     - A falling input followed its rise by one window, before a stack's inner node settled
       (wddl_pre_1 PRE to Y_T, ss, 0.01 ns, 0.5 fF: 44.6 against 48.6 ps).
     - high
     - Each edge starts from an operating point.
     - ``tests/settled.test``; ``char/settled.tcl``
     - done
