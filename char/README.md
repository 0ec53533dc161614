# Characteriser

The characteriser simulates every cell's extracted netlist with ngspice and writes, for
each corner, the delay, transition and energy tables, pin capacitances and leakage that
the Liberty writer needs. Each corner runs as one single-threaded ngspice process, which
loads the PDK models once and holds every cell of the library in one circuit.

ngspice cannot remove an instance from a circuit, and every instance is evaluated at
every time step, so the circuit holds exactly what is measured. Every arc gets its own
instance of the cell, with its own input source, load capacitor and supply source. An arc
is one cell, one output, one related input and one state of the other inputs (the side
state) in which that input switches the output. The related input rises and then falls in
the same transient, so both output edges come from one run, and all arcs of all cells
share that transient. Between the 49 grid points only `alter` changes the input pulses
and the load capacitors. `alterparam` with `reset` would read the whole circuit again and
is never used.

## Running

    make char

extracts the cells, then runs both corners side by side (`make -j2` over `char-CORNER`).
One corner alone is

    tclsh char/characterise.tcl -corner tt_025C_1v80

The command reads cells/*.tcl, build/extracted/*.spice and build/lef/*.lef, takes the
corner from the `[[corner]]` blocks of signoff/wolay.limits.toml and the `[spice]` options
of signoff/wolay.toml, and writes its folder build/char/CORNER/:

| File | Contents |
|---|---|
| deck.sp | the circuit: models, netlists, arc instances, and one instance for each cell without arcs |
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

Every side state that sensitises an arc is simulated. Each table entry holds the slowest
state at that grid point (the largest delay), and that entry's transition and energy come
from the same state. Rising and falling outputs choose their states independently.

| Figure | Unit | Definition |
|---|---|---|
| Delay, transition | ns | as above, per output edge |
| Energy | pJ | VDD times the charge drawn from the arc instance's own supply over the edge's window, less the leakage over the window, less C_load VDD^2 where the output rises |
| Capacitance | pF | charge drawn from the input source over the input's rising (or falling) ramp and its settling, over VDD; the largest over the pin's arcs, at the grid point nearest 100 ps and 10 fF |
| Leakage | nW | VDD times the current drawn by the cell's first arc instance, held at each input vector in turn by operating points before the transients |

The leakage of the energy figure is the instance's supply current in a quiet interval just
before the edge (2% of the window), times the window. Energy of a falling output is often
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

Each grid point has one window per edge, chosen from its slew and its largest load, and
the transient stops one quiet interval after the second window:

    width = ramp + 0.5 ns + 45 ps/fF x largest load
    step  = (10 ps + 5 ps/fF x smallest load) / 10, or 0.7% of the ramp if larger

The input rises after one quiet interval and falls one window later. At ss_100C_1v60 the
slowest arc (aoi31_1's B1) came within 2% of its rail 0.41 ns after a fast edge into the
least load and 4.3 ns into the largest load, so the window is about twice that at large
loads. After each run every output of every arc instance must be within 2% of VDD from its
expected rail before the rising edge, before the falling edge and at the stop time. If any
is not, the grid point runs again with twice the window, up to three times, and the run
then fails. We compared these steps with steps ten times finer at the four corners and the
middle of the grid, for every arc at tt_025C_1v80. Delays agreed within 0.13% (within
0.04 ps where the delay is 2 ps, at the slowest ramp into the least load), transitions
within 0.5%, rise-plus-fall energies within 0.7% and pin capacitances within 0.01%.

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
| cells | a dict of cell name to the entries below |

| Cell entry | Value |
|---|---|
| area | width times height of the LEF SIZE, in um2 |
| inputs, outputs | port names, sorted |
| functions | output to its function in Liberty syntax, from the description (`Y !((A1&A2)|B1)`) |
| capacitance | input to `{rise C fall C}` in pF |
| leakage | list of `{when value}`, one per input vector, value in nW; `when` names every input in order (`!A1&A2&!B1`) |
| loads | the cell's own index_2: the library loads times its output stage's drive |
| arcs | one dict per output and related input: output, related, sense and the tables cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power |

Each table is 7 rows (slews) of 7 values (loads). The sense is negative_unate,
positive_unate or non_unate from the function over all side states. Functions of
multi-stage cells are written in terms of the inputs, with a double complement dropped
(buf_2 gives `X A`). Template cells (tap_1, fill_1) have empty entries and one leakage
entry with an empty `when`.

A cell whose outputs have different drives is refused, because the result has one load
index per cell.

## Tests

tests/char.test runs with the unit tests (`make unit`) and needs build/extracted and
build/lef, which `make extract` writes. A test that needs them fails when they are
missing. Besides the arc enumeration, parser, table and configuration cases, it simulates:

| Test | Compared with | When we ran it |
|---|---|---|
| char-ramps | each slew, within 1% | every source alone |
| char-energy-rise-hand, char-energy-sum-hand | VDD times the supply charge from `meas integ` in a deck of our own, less C V^2, within 3% | inv_1 at 0.2821 ns and 3.5 fF (grid point 4 2): 0.010059 pJ against 0.010060 pJ |
| char-leakage-gmin | a lone 0.42 um nfet_01v8_lvt at Vgs = 0, Vds = 1.8 V, read at its source, within 1.35 | inv_1 at A = 0: 0.832 pA against 0.829 pA |
| char-leakage-default-gmin | the same, at ngspice's default gmin, must exceed 1.35 | 2.63 pA against 0.829 pA |

## Run time

For the seven cells each corner's circuit holds 23 arc instances and 40 leakage
instances. Measured with /usr/bin/time on the 8-core build machine:

| Run | Wall time |
|---|---|
| tt_025C_1v80 alone | 9 min 15 s |
| ss_100C_1v60 alone | 9 min 15 s |
| both side by side (`make -j2 char-tt_025C_1v80 char-ss_100C_1v60`) | 8 min 32 s |
| tt_025C_1v80 alone under `taskset -c 0,1` | 9 min 39 s |
| both side by side under `taskset -c 0,1` | 10 min 14 s |

The leakage instances stay in the circuit for every transient, although they only serve
the operating point, and they hold most of its devices (244 of 394). A trial run of
tt_025C_1v80 without them, and with the simulation otherwise unchanged, took 2 min 52 s.
