# Characteriser

The characteriser simulates every cell's extracted netlist with ngspice and writes, for
each corner, the delay, transition and energy tables, pin capacitances and leakage that
the Liberty writer needs. Each corner runs as one single-threaded ngspice process, which
loads the PDK models once and holds every cell of the library in one circuit.

ngspice cannot remove an instance from a circuit, and every instance is evaluated at
every time step, so the circuit holds exactly what is measured. Every arc gets an
instance of the cell with its own input source and load capacitor, and every instance has
its own supply source. An arc is one cell, one output, one related input and one state of
the other inputs (the side state) in which that input switches the output. Each grid point
runs two transients, one in which every related input rises and one in which it falls,
each from its own operating point, and all arcs of all cells share them. Between the 49
grid points only `alter` changes the input pulses and the load capacitors. `alterparam`
with `reset` would read the whole circuit again and is never used.

A WDDL cell whose halves share no input is two circuits joined only through the supplies.
Such a cell gives each of its instances one arc of the true half and one of the false half
(see Shared instances), which halves its instances. wddl_pre_1 and wddl_xor2_1 read each
input in both halves, so every arc of theirs keeps an instance of its own, and
wddl_xor2_1's arcs are taken only in the side states that a WDDL block can apply (see Legal
side states).

## Running

    make char

extracts the cells, then runs both corners side by side (`make -j2` over `char-CORNER`).
One corner alone is

    tclsh char/characterise.tcl -corner tt_025C_1v80

The command reads cells/*.tcl, build/extracted/*.spice and build/lef/*.lef, takes the
corner from the `[[corner]]` blocks of signoff/wolay.limits.toml and the `[spice]` options
of signoff/wolay.toml, and writes its folder build/char/CORNER/. A trial of a few cells,
for example on their schematics before the layouts exist, takes these options:

| Option | Default | Meaning |
|---|---|---|
| -only CELLS | every cell in cells/ | the cells to characterise, as one list (`-only "wddl_pre_1 wddl_xor2_1"`) |
| -netlists DIRECTORY | build/extracted | where CELL.spice is read |
| -lef DIRECTORY | build/lef | where CELL.lef is read for the area |
| -out DIRECTORY | build/char/CORNER | where the files below are written |

    tclsh wolay/schematic.tcl -out /tmp/sch cells/wddl_pre_1.tcl cells/wddl_xor2_1.tcl
    tclsh char/characterise.tcl -corner ss_100C_1v60 -only "wddl_pre_1 wddl_xor2_1" \
        -netlists /tmp/sch -out /tmp/trial

Only the files in the table below are replaced in the output folder, so it may hold other
files. The options given are part of the command that the result and the deck record.

| File | Contents |
|---|---|
| deck.sp | the circuit: models, netlists, the instances of the arcs, and one instance for each leakage vector of a cell without arcs |
| .spiceinit | ngspice settings, one thread |
| commands.txt | every command sent to ngspice, in order |
| ngspice.log | everything ngspice printed |
| result.tcl | the result, one Tcl dict |

It exits with status 1 and a message on any failure: a missing netlist or LEF view, a
netlist whose ports are not in the layout's order, an ngspice error, a failed, missing or
garbled measurement, or a grid point that has not settled after its reruns. The result is
only written when every grid point is complete.

ngspice runs in pipe mode (`ngspice -p deck.sp`) and reads its commands from the
characteriser, which reads each reply up to a marker that it echoes after each batch.
This keeps a single process per corner while the characteriser decides, after each grid
point, whether that point must run again.

## Stimulus and measurements

The input is a straight ramp from 0 to VDD. A slew s (20% to 80%) takes s / 0.6 from 0 to
100%. Delays run from 50% of VDD at the input to 50% at the output, and transitions from
20% to 80% of the output swing. Loads are the library loads times the drive of the stage
that drives the output.

| Grid | Values |
|---|---|
| Slews (ns), index_1 | 0.01 0.023 0.0531 0.1223 0.2821 0.6507 1.5 |
| Loads (pF), index_2, drive 1 | 0.0005 0.0013 0.0035 0.0094 0.0254 0.0686 0.185 |

Every side state that sensitises an arc is simulated. The side state covers the inputs of
the output's own half (for a single-rail cell, every other input), because an input of the
other half cannot switch it. Each table entry holds the slowest state at that grid point
(the largest delay), and that entry's transition and energy come from the same state.
Rising and falling outputs choose their states independently. The one exception is a half
that reads both rails of a pair, described next.

### Legal side states

Inputs named NAME_T and NAME_F are the two rails of one signal. A WDDL block never raises
both, so where an output's half reads both rails of a pair (every pair, in wddl_xor2_1), the
arcs are taken only in legal side states: no pair has both rails high once the related
input has risen, which also holds its own partner low. A pair at 00 (still precharged) is
legal. Each such arc carries its state as a Liberty `when` that names every other input of
the cell in the cell's order, and keeps a table of its own instead of joining the slowest
state. wddl_xor2_1 has 24 sensitising states, and exactly one per arc is legal:

| Output | Related | when |
|---|---|---|
| Y_T | A_T | `!A_F&B_F&!B_T` |
| Y_T | A_F | `!A_T&!B_F&B_T` |
| Y_T | B_T | `A_F&!A_T&!B_F` |
| Y_T | B_F | `!A_F&A_T&!B_T` |
| Y_F | A_T | `!A_F&!B_F&B_T` |
| Y_F | A_F | `!A_T&B_F&!B_T` |
| Y_F | B_T | `!A_F&A_T&!B_F` |
| Y_F | B_F | `A_F&!A_T&!B_T` |

All eight are positive unate. A cell in which an input switches an output only with both
rails of some pair high is refused, with the input and output named. wddl_and2_1,
wddl_and2_2 and wddl_ao21_1 read one rail of each pair per half, so they keep every side
state and no `when`. wddl_pre_1's inputs D and PRE are no pair, and each of its four arcs has
one sensitising state anyway: D to Y_T with PRE low (positive unate), D to Y_F with PRE low,
and PRE to Y_T with D high and to Y_F with D low (all negative unate).

| Figure | Unit | Definition |
|---|---|---|
| Delay, transition | ns | as above, per output edge |
| Energy | pJ | VDD times the charge drawn from the instance's supply over the edge's window, less the leakage over the window, less VDD times the charge that the supply put into the loads (C_load VDD^2 where a lone arc's output rises) |
| Capacitance | pF | charge drawn from the input source over the input's rising (or falling) ramp and its settling, over VDD; the largest over the pin's arcs, at the grid point nearest 100 ps and 10 fF |
| Leakage | nW | VDD times the current drawn by the cell's first instance, held at each input vector in turn by operating points before the transients |

For a lone arc the leakage of the energy figure is the instance's supply current in a quiet
interval just before the edge (2% of the window), times the window. Shared instances take
it from the operating points, as explained below. Energy of a falling output is often
slightly negative, because the rising input pushes charge back into VPWR through the
pull-up's gate capacitance. The same charge is drawn again on the other edge, so the sum of
the two edges is not affected.

Charges are not taken from `meas integ` of the source currents. ngspice's trapezoidal
rule rings on settled output nodes by a few microamperes from one time point to the next,
and an integral that starts just after a source corner picks up half of that ringing times
the step. For aoi21_1's A1 at the fastest ramp into the largest load this read as 2 uA of
leakage, and the rising output's energy came out at -0.014 pJ. Each supply and input source therefore drives a charge meter: a
CCCS into 1 pF, held at 0 V by `.ic` at the start of the transient, whose voltage is the
charge in pC. The meter integrates with the same steps as the cell's own charges.

## Windows and settling

Each grid point has one window, chosen from its slew and its largest load, and each of its
two transients stops one quiet interval after the window:

    width = ramp + 0.5 ns + 45 ps/fF x largest load
    step  = a tenth of the fastest output edge at the grid point

The edge is measured wherever it can be. After each grid point the characteriser takes the
least 20%-80% transition of any arc there, over every side state and both edges, and divides
it by 0.6. That is the rail-to-rail time of a straight edge with that transition, the same
convention as for the input ramp. The point one slew slower in the same load column takes
0.75 of a tenth of that edge as its step. The margin covers an edge that is a little faster
at the slower slew, as wddl_xor2_1's are by up to 1.2 ps, and it was set against the run at
a tenth of the step below. With 0.9, three WDDL rising transitions at ss_100C_1v60, 1.5 ns
and 25.4 fF came out 1.02% off the finer run (2 ps of 205 ps), and a run of that point with
0.75 put every delay and transition of the library within 0.64% (0.66% in the whole-grid run
with every edge from its own operating point). After its run, a point's
own fastest edge must hold at least ten steps. Where it does not, the point runs again with
0.75 of a tenth of its own edge, within the same three reruns as the settling check below,
and `char: grid point R C has an edge under 10 steps` is printed. The first row (0.01 ns) has
no faster slew and takes the model that the rule used before. There an arc's edge is 10 ps +
5 ps/fF times its own load, or 7% of the ramp where its output follows the ramp and that is
longer, and the step is a tenth of the least.

The measured edges follow what each point gives. At the least load the steps of rows 1 to 6
are 1.3 to 2.8 times the model's at tt_025C_1v80 (1.68 ps to 3.45 ps against 1.25 ps) and 1.8
to 3.6 times at ss_100C_1v60, whose edges are all slower than the model, which was made at tt.
At 1.5 ns the fastest outputs are the WDDL rails and buf_2's X, driven by an inner stage. At
the largest load the least transition over every side state (about 640 ps at tt) is faster
than any Liberty entry, and the steps there are 0.85 of the model's at tt (80 ps against
93.5 ps) and 1.28 times at ss. These figures are the `steps` tables of the result files that
`make char` wrote for the commit that starts every edge from an operating point of its own.

A first stage that reads the related input follows the input ramp. At the slow ramps into
large loads it switches within one step of the output's edge (design review K2). At
0.2821 ns into 185 fF the step was 93.5 ps while wddl_and2_1's first stage switched in about
90 ps, and eight delays of the WDDL cells came out 1.0% to 1.3% off a run at a tenth of the
step. The deck therefore holds a PWL source of its own (Vpace, on a resistor and nothing
else) with a corner at a quarter, a half and three quarters of every input ramp of the
point. ngspice places a time point at every corner of a source and shortens the steps that
follow it, so each ramp is crossed in short steps whatever the step limit. In a `char::run`
of wddl_and2_1 and wddl_ao21_1 alone at that point at tt, the worst delay moved from 1.33%
off the run at a tenth of the step to 0.33%, and that run took no longer.

Each transient saves only the nodes that the measurements read (`save`), and the leakage
operating points' plots are destroyed before the first transient. Without the `save` list
ngspice keeps every node of every instance, and the 798 `meas`, `let` and `print`
commands of each transient search all of them.

In each transient every input starts at its level before the edge, in the operating point,
and switches after one quiet interval. The falling input must not follow the rising one in
the same transient. While an output is low, the node between two series pMOS is pulled
down through the device that stays on only to about a threshold above ground, and then
leaks towards its rest level over tens of nanoseconds. A falling edge one window after the
rising one would start with less charge on that node than in a block, where the input has
usually been high for much longer, and come out early (design review K3).

At ss_100C_1v60 the slowest arc (aoi31_1's B1) came within 2% of its rail 0.41 ns after a
fast edge into the least load and 4.3 ns into the largest load, so the window is about
twice that at large loads. After each run every output of every instance must be within 2%
of VDD from its expected rail before each input edge and at the stop time. If any is not,
the grid point runs again with twice the window, up to three times, and the run then
fails.

The step is shown converged over the whole grid by `char/converge.tcl`, which runs the
characterisation again at a tenth of the step and compares a Liberty file with the finer
one, entry by entry:

    tclsh char/converge.tcl run -corner tt_025C_1v80 -rows 6 -out build/converge/tt-6.tcl
    tclsh char/converge.tcl merge -corner tt_025C_1v80 -out build/converge/tt.result.tcl build/converge/tt-*.tcl
    tclsh char/liberty.tcl -result build/converge/tt.result.tcl -out build/converge/wolay__tt_025C_1v80.lib
    tclsh char/converge.tcl compare views/lib/wolay__tt_025C_1v80.lib build/converge/wolay__tt_025C_1v80.lib

`run` takes each point's step and window scale from the `steps` and `scales` tables of
build/char/CORNER/result.tcl (`-result` names another), divides the step by ten and starts
from the same scale, so the finer run is a tenth of the step that the characterisation took
at every point. One `run` per slew row lets the rows go side by side, and `merge` refuses a
row that is missing or given twice. `compare` prints, for each cell and table kind, the
largest difference and the largest share with their entries, then every entry outside 1% or
0.5 ps. The README gives the figures.

## Settled state

`char/settled.tcl` simulates every arc again with each edge starting from an operating
point of its own, and compares a Liberty file with it. Every arc and input edge is an
instance of its own on a common supply, with the side state tied, the related input on a
PWL source that holds its level before the edge in the operating point, and the load on
the arc's output alone. The input switches 10 ps into the transient. The largest step is a
tenth of the ramp and never more than 2 ps, and the transient stops 1 ns plus 50 ps/fF of
the largest load after the ramp. Every output must be within 2% of VDD from its rail before
the edge and at the stop, or the run fails. Each delay entry is compared with the slowest
side state at that grid point, and each transition entry with that state's own transition,
within the specification's 5% or 2 ps.

    tclsh char/settled.tcl -corner ss_100C_1v60 -lib views/lib/wolay__ss_100C_1v60.lib -rows "0 1"

It prints the largest share off for each cell and table kind, then every entry outside,
and exits with status 1 if there is one. `-only CELLS` and `-arcs` (a list of `{cell output
related}` triples, such as `{wddl_pre_1 Y_T PRE}`) narrow the run, and `-out` names its
folder (build/settled/CORNER by default). tests/settled.test holds its limits, the slowest
state in either order, a missing table, a grid that is not the library's and an unsettled
stop, and compares inv_1's figures at grid point 1 2 with char::run's (within 0.2% when we
ran it). It also runs wddl_pre_1's PRE to Y_T at ss_100C_1v60 and wddl_ao21_1's B1_F to
Y_F at tt_025C_1v80 at 0.01 ns into 0.5 fF against the committed Liberty.

Over the two fastest slew rows at every load, one run per cell and corner, every delay and
transition entry of the committed Liberty lies within 0.41% of the settled state at
tt_025C_1v80 (wddl_and2_2's rise_transition from A_F at 0.023 ns and 7 fF) and within
0.50% at ss_100C_1v60 (wddl_xor2_1's rise_transition from B_F at 0.023 ns and 9.4 fF), 2,240
entries at each corner. The check's own step was run at a tenth (`steps_per_ramp` 100,
`largest_step` 0.2 ps) for every arc at 0.01 ns into 0.5 fF, where the edges are fastest,
and every delay and transition agreed within 0.22% at tt and 0.47% (0.08 ps) at ss. At
0.023 ns into the largest load, where the transient is longest, they agreed within 0.005%
(0.05 ps) at both corners.

## Shared instances

The halves of a cell are found from its description by `wolay::halves`, the same rule by
which the layout path mirrors a cell: two chains of stages joined by internal nets, each
ending in one output port and reading no input of the other. wddl_and2_1, wddl_and2_2 and
wddl_ao21_1 each fall into two parts, and the part with the first stage (the true half)
comes first. Every single-rail cell is one part, and so is a WDDL cell whose halves read a
common input (wddl_pre_1, wddl_xor2_1). Their arcs keep an instance each. A cell of two parts gives its k-th
instance the k-th arc of its true half and the k-th arc of its false half, in the order of
outputs, related inputs and side states, so it needs as many instances as its larger half
has arcs. An arc left over when the halves differ gets an instance to itself.

| Cell | Arcs, true + false | Instances | Devices per instance |
|---|---|---|---|
| wddl_and2_1 | 2 + 2 | 2 | 14 |
| wddl_and2_2 | 2 + 2 | 2 | 16 |
| wddl_ao21_1 | 5 + 5 | 5 | 21 |
| wddl_pre_1 | 4, one part | 4 | 14 |
| wddl_xor2_1 | 8, one part | 8 | 28 |

A true-rail and a false-rail arc of wddl_xor2_1 cannot share an instance. Each arc's `when`
fixes all three other inputs, and the other arc's related input is one of them. In a pair
the second input rises while the first is high and falls after the first has fallen, so the
first arc's falling edge and the second arc's rising edge would each run with the other's
input at the wrong level, and some of those states have both rails of a pair high. Running
the two arcs one after the other instead would need two windows in each transient of one
instance, which costs as much simulated time per device as two instances. wddl_pre_1 has the
same problem, since every one of its arcs holds the other input at a fixed level.

Both halves draw from the instance's one supply, so the two arcs take turns. In each
transient the true arc's input switches at the start of the window, as a lone arc's does,
and the false arc's half a window later. Each edge is measured over the half window that
follows it (its span), and every output of the instance is checked at the end of each
span. The rerun rule is the one above. The halves share no node, so the false half is
still at its operating point when its input switches.

A span must hold the whole input ramp, since the output levels cannot show a ramp that is
still running. Where half a window is shorter than the ramp (slews 0.6507 ns and 1.5 ns
into the smaller loads, 7 of the 49 grid points) the grid point starts with the window
doubled, as a rerun would have it. At ss_100C_1v60 three more points run with the window
doubled. 3 0 and 4 1 have not settled at the end of a half window and run again, and 4 0
starts from the scale of 3 0 before it. These 10 points simulate every arc with the doubled
window, which lengthens the settling after each edge and leaves the state before it alone.

Two rules keep one half's supply charge out of the other half's arc:

- A lone arc reads its leakage over the quiet interval before each edge. In a pair that
  interval closes the other arc's span, and whatever current the other half still draws
  there would be taken for leakage and multiplied by 25. In wddl_and2_1 at tt, after B_F
  rises, the inner node of the NOR's pMOS stack drifts below threshold from 0.80 V to
  0.70 V over the next 0.8 ns, long after the output has settled, and its capacitance to
  the supply draws 0.2 to 0.4 uA all the while. A pair therefore takes each span's leakage from the
  operating points, at the input vector that the span holds. Every instance of a cell
  leaks as its first does.
- A load that is still charging when its own span ends draws the rest from the supply in
  the next span. So each span of a pair is charged with what both loads took from the
  supply over it, the capacitance times the rise of its output between the checks around
  the span, instead of C_load VDD^2.

The leakage operating points hold the cell's first instance at each vector with every
input set: the related inputs of both arcs through their pulse sources, and every other
input through a side source of its own.

What is left is the slow end of an inner node, which the other half's next span takes. We
compared the shared instances with lone ones by running char::run on the three WDDL cells
alone, once paired and once with a `groups` entry for each cell that puts every arc in an
instance of its own, at every grid point of both corners. At the four corners and the
middle of the grid we also ran both with steps ten times finer, which leaves out the
difference that the step makes where the two runs place their time points apart. The
largest differences:

| Figure | tt, steps as characterised | ss, steps as characterised | tt, ten times finer | ss, ten times finer |
|---|---|---|---|---|
| Delay | 0.35% | 0.18% | 0.11% | 0.12% |
| Delay, where the shared run doubled its window | 0.12% | 0.15% | 0.057% | 0.092% |
| Transition | 0.41% | 0.46% | 0.35% | 0.44% |
| Transition, where doubled | 0.41% | 0.46% | 0.35% | 0.44% |
| Energy of one edge | 6.0% | 9.8% | 3.1% | 7.3% |
| Energy of one edge, absolute | 1.4 fJ | 1.2 fJ | 0.41 fJ | 0.91 fJ |
| Rise plus fall energy | 2.2% | 3.0% | 0.78% | 2.3% |
| Capacitance | 1.8% | 1.1% | 0.23% | 0.82% |

The runs were made with the characteriser that starts every edge from its own operating
point. Nearly every largest difference is on an arc of wddl_ao21_1, most of them at the
least load. The largest transition differences are at grid points where the shared run
doubled its window, and they are 0.34% at most elsewhere. One edge's energy differs most
where a rising output's figure is a few fJ, as for wddl_ao21_1's Y_F from B1_F with A1_F
and A2_F high (12.5 fJ against 11.8 fJ at tt, 0.2821 ns into 0.5 fF). With the finer steps
the largest share of one edge is 7.3% (0.77 fJ), on the same arc at ss at the fastest ramp
into the least load, a rising edge whose span follows the true half's rising edge. The
rise plus fall energy, which signoff's arcs check holds within 1.35, is within 3.0%, and
the pin capacitance that the result takes (the largest over a pin's arcs at grid point
3 3) within 0.19%.

## Result

build/char/CORNER/result.tcl holds one dict. Its first key, `generated`, names the command
that wrote it, so the file's first line says how it was made and the file still reads as a
dict (`dict get [fileutil::cat $path] cells inv_1 area`).

| Key | Value |
|---|---|
| generated | the command that wrote the file |
| corner, process, vdd, temp | the corner from signoff/wolay.limits.toml |
| options | the `[spice]` options used, as `{gmin=1e-15}` |
| slews | index_1 in ns |
| loads | index_2 in pF, for drive 1 |
| steps | the largest time step of each grid point in s, 7 rows (slews) of 7 (loads) |
| scales | the window scale of each grid point as it was last run, 1 or a power of two, in the same layout |
| cells | a dict of cell name to the entries below |

| Cell entry | Value |
|---|---|
| area | width times height of the LEF SIZE, in um2 |
| inputs, outputs | port names, sorted |
| functions | output to its function in Liberty syntax, from the description (`Y !((A1&A2)|B1)`) |
| capacitance | input to `{rise C fall C}` in pF |
| leakage | list of `{when value}`, one per input vector, value in nW; `when` names every input in order (`!A1&A2&!B1`) |
| loads | the cell's own index_2: the library loads times its output stage's drive |
| arcs | one dict per output and related input, or per legal side state where the arc has a `when`: output, related, `when` where there is one, sense and the tables cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power |

Each table is 7 rows (slews) of 7 values (loads). The sense is negative_unate,
positive_unate or non_unate from the function over the arc's side states. Functions of
multi-stage cells are written in terms of the inputs, with a double complement dropped
(buf_2 gives `X A`). Template cells (tap_1, fill_1) have empty entries and one leakage
entry with an empty `when`.

A cell whose outputs have different drives is refused, because the result has one load
index per cell.

## Tests

tests/char.test runs with the unit tests (`make unit`) and needs build/extracted and
build/lef, which `make extract` writes. A test that needs them fails when they are
missing. Besides the arc enumeration (legal side states and `when` among them), parser,
table, command-line and configuration cases, and wddl_pre_1 and wddl_xor2_1 through the
Liberty writer and OpenSTA, it simulates:

| Test | Compared with | When we ran it |
|---|---|---|
| char-ramps | each slew, within 1% | every source alone |
| char-energy-rise-hand, char-energy-sum-hand | VDD times the supply charge from `meas integ` in a deck of our own, less C V^2, within 3% | inv_1 at 0.2821 ns and 3.5 fF (grid point 4 2): 0.0100596 pJ against 0.010060 pJ |
| char-leakage-gmin | a lone 0.42 um nfet_01v8_lvt at Vgs = 0, Vds = 1.8 V, read at its source, within 1.35 | inv_1 at A = 0: 0.832 pA against 0.829 pA |
| char-leakage-default-gmin | the same, at ngspice's default gmin, must exceed 1.35 | 2.63 pA against 0.829 pA |
| char-pair-energy-true-rise, -true-fall, -false-rise, -false-fall | the same arc of wddl_and2_1 in an instance of its own, within 3%; char-pair-energy-apart holds the two arcs more than 6% apart on each edge | at 0.1223 ns and 3.5 fF (grid point 3 2), tt: Y_T from A_T 8.7185 and 18.385 fJ against 8.7190 and 18.275 fJ, Y_F from A_F 4.815 and 23.669 fJ against 4.910 and 23.669 fJ |
| char-pair-delays-lone | the same, delays and transitions within 0.1% | within 0.0007% |
| char-pair-leakage | an operating point of our own, every vector of wddl_and2_1 in an instance of its own with its inputs tied, within 0.01% | all 16 vectors within 5e-7 |
| char-pair-first-scale | the window that a pair needs at 0.6507 ns and 0.5 fF (grid point 5 0), twice 1.607 ns | as expected |
| char-step-converged | buf_2, oai21_1 and every WDDL cell at 1.5 ns into the least load, 0.2821 ns into the largest and 0.01 ns into the least, after the point before each in its column, against a run at a tenth of each point's step, every delay and transition within 1% or 0.5 ps | passed in 1,110 s on a machine loaded to a load average of about 10 on 8 cores; on a copy whose steps were four times the rule's (`steps_per_edge` 2.5) it failed with 139 figures outside (15 at 0 0, 68 at 4 6, 56 at 6 0) |

The same paired run gives the cases of a missing or garbled figure of the second arc,
and the unit cases cover the pairing, the plan, the commands of a pair, the leakage vector
of each span and the charge put into the loads.

## Run time

Time goes with the devices in the transient times its length. The leakage operating
points use each cell's first instance, so the circuit holds no idle instance apart from
one per leakage vector of a cell without arcs (conb_1's three devices). Measured with
`/usr/bin/time -v taskset -c 0,1 make char` on the 8-core build machine, which includes
`signoff extract`:

| Library | Arc instances | Devices in them | Wall time |
|---|---|---|---|
| nine cells, before the WDDL cells (commit b18c73f) | 24 | 250 | 2 min 32 s |
| twelve cells, with wddl_and2_1 (2 instances), wddl_and2_2 (2) and wddl_ao21_1 (5) | 33 | 415 | 6 min 37 s |
| the same twelve cells, step rule before the repair (commit 0861cfe), measured again | 33 | 415 | 13 min 14 s |
| the same twelve cells, step following the fastest output edge | 33 | 415 | 19 min 43 s |
| fourteen cells, with wddl_pre_1 (4 instances) and wddl_xor2_1 (8) | 45 | 695 | 46 min 12 s |
| the same fourteen cells, inside `.ci/run` on a clean clone (commit 03320aa) | 45 | 695 | 43 min 28 s |
| the same fourteen cells, bf44344, side by side with the next row | 45 | 695 | 36 min 37 s |
| the same fourteen cells, steps from the measured edges (commit d8ec5ec) | 45 | 695 | 18 min 55 s |
| the same fourteen cells, bf44344 again, side by side with the next row | 45 | 695 | 47 min 37 s |
| the same fourteen cells, each input edge from its own operating point | 45 | 695 | 27 min 8 s |

The fourteen-cell run alone had the machine loaded by other jobs, and the `.ci/run` figure is
the span from its deck to its ss result. The two new cells' 280 devices made the corner more
than twice as long, and the ss corner reran three grid points (3 0, 4 0 and 4 1) with the
window doubled. The twelve-cell rows below the first two were measured side by side, `taskset -c 0,1` and `taskset -c 2,3` on two
clones, with a few minutes of unit tests on core 0 and the other cores idle. The commit of
the second row took twice as long here as when that row was first taken, so only the third
and fourth rows compare with each other. The new rule costs half as much again. Counted as each
grid point's stop time over its largest step, it adds about 34,000 time points to the 30,000
of the old rule, 32,000 of them at the two slowest ramps. Grid point 6 0 alone goes from
about 700 steps of 17.5 ps to 9,700 of 1.25 ps.

The last two rows were measured side by side, `taskset -c 0,1` for bf44344 and
`taskset -c 2,3` for d8ec5ec, each `make char` on a clean clone with nothing else running.
Counted as each grid point's stop time over its largest step, the measured steps take
tt_025C_1v80 from about 64,700 time points to 40,100 and ss_100C_1v60 from 68,900 to 32,400.
The `save` list and the operating points' plots, which the first transient no longer
carries, cut each point's time further, and they were not timed apart in these runs. The
ratio of the pair is 0.52, not the third that the characterisation repair asks for, and
signoff/pending keeps the row.

The last pair was measured the same way, bf44344 under `taskset -c 0,1` and the change that
starts every edge from its own operating point under `taskset -c 2,3`. bf44344 took 30% longer
than in the pair before, so only the rows of one pair compare with each other. The ratio is
0.57. Each grid point now runs two transients, each with an operating point and a quiet
interval of its own.

The WDDL cells cost more per device than the nine others. We ran tt_025C_1v80 alone through
char::run, four runs side by side on the other six cores: the nine cells took 129 s, the
twelve with shared instances 366 s, and the twelve with every WDDL arc in an instance of
its own (42 instances, 580 devices) 552 s. Shared instances save a third of the corner.
The same run without the doubled window at the 7 grid points took 390 s, because 5 of
them failed the settling check and ran again. At the other two (5 2 and 6 3) the levels
passed while the input ramp was still running when the span ended, which is why the rule
looks at the ramp and not only at the levels.

### wddl_pre_1 and wddl_xor2_1

Both cells were tried alone at ss_100C_1v60, before they joined `make char`, each run on one
core with one ngspice thread (`/usr/bin/time -v taskset -c 0 tclsh char/characterise.tcl
-corner ss_100C_1v60 -only "wddl_pre_1 wddl_xor2_1" -netlists DIRECTORY -out DIRECTORY`):

| Netlists | Arc instances | Devices in them | Wall time |
|---|---|---|---|
| schematics from wolay/schematic.tcl | 12 (4 + 8) | 200 (4 x 10 + 8 x 20) | 2 min 20 s |
| extracted from the first layouts of both cells | 12 (4 + 8) | 280 (4 x 14 + 8 x 28) | 4 min 39 s |

Every grid point settled at its first window. In both runs every delay and transition grows
with the load. wddl_xor2_1's delays grow with the slew everywhere. Its outputs are driven by
an inner stage, so, as for buf_2, their transitions hardly move with the slew and dip by at
most 1.2 ps from one slew to the next.
wddl_pre_1's Y_F and its D_n inverter follow their ramps, and the rising delays through them
fall at the slowest ramp into the least load (D to Y_F, extracted: 73.6 ps at 0.6507 ns,
57.9 ps at 1.5 ns). The series pMOS of the NOR starts to conduct with the full gate drive of a
2.95 um device, so the output crosses 50% early on a slow falling input. On the extracted
netlists the delays into the least load are 23% to 108% above the schematics' at slews up
to 0.6507 ns.

