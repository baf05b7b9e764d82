# Design

worstarc-finder turns a kit netlist into Liberty in one direction: the netlist reader builds a cell,
discovery derives its function and arcs, the characterisation simulates every arc state in ngspice,
and the writer puts the tables into one library for each corner. This page gives the rules that
the code follows and that verification needs. Parts that are not built yet are marked so, and
stand in `signoff/pending`.

## Package

The package has one folder a stage, in the order of the data flow. A module imports only from its
own folder and from the folders above it in the table, and `worstarc/cli.py` stands over all of
them. The layers contract of import-linter in `pyproject.toml` holds that order, and `make check`
runs `lint-imports`.

| Folder | Modules |
|---|---|
| `worstarc/kit/` | netlist reader (`netlist.py`), Boolean expressions, the shipped Liberty's header and comparison (`kitlib.py`), the ngspice session and cache (`ngspice.py`), the RC net cases, the OpenSTA and Yosys runners (`tools.py`), the pending list, the project root |
| `worstarc/discovery/` | stages, functions, arcs and `when` cubes (`discover.py`), the comparison report |
| `worstarc/characterise/` | decks and their templates, grids, measurement, CCS, the cell job (`cell.py`), stored results, Liberty writing and reading (`liberty_writer.py`, `liberty_reader.py`) |
| `worstarc/playback/` | solver, linear check, CCS driver, effective capacitance, the playback run (`run.py`), case lists (`cases.py`), OpenSTA benches (`sta_benches.py`) |
| `worstarc/checks/` | whole paths, the current-vector and receiver checks, figures and the report |

Liberty reading sits beside the writer, because playback and its case lists read libraries. `make
lib` installs the package in editable mode, so the console script runs the source tree.

## Netlist and discovery

The reader takes pin directions from the CDL (`*.PININFO`) and device geometry from the SPICE
netlist, and fails with the file and line when the two views differ in a pin or a device, when a
subcircuit has no `.ends`, or when a device model is not `sg13_lv_nmos` or `sg13_lv_pmos`.

A stage is a channel-connected group of devices. Its output is every node of the group that is a
cell output or drives a gate. The pull-down function is the OR over simple paths of NMOS devices
from the output to VSS, and the pull-up function the same over PMOS devices to VDD. A stage is 0
where its pull-down conducts, 1 where only its pull-up conducts, and floats where neither does.
Both conducting at once is a netlist error that names the cell and the input state. Stages are
evaluated in topological order over every input vector, which gives the truth table of each output
and, for an output that can float, its `three_state` condition.

For each output and input, the side states that sensitise the arc are those where the output
differs between the two input levels. Two side states are merged into one cube when, with the
related pin at both levels, the same devices lie on conducting paths from a rail to a stage output.
Devices in branches that are cut off from every rail therefore do not split a cube (mux2 `A0` and
`A1` have one cube each), while parallel pull-ups of different strength do (a21oi `B1` keeps three).
An arc with more than one cube is written as one `when` arc for each cube, and its `when` arcs
together cover every side state that sensitises it. No arc without `when` is written beside them.
The default group study of `doc/results.md` compared that form with a default group of the slowest
state at each point and with a copy of one state's group. OpenSTA 3.1.0 gave the same figures on the
RC benches under all three, with and without case analysis, `signoff` and Yosys read all three alike,
and every path stayed within its bound and within 1 point of the others, while the slowest-state
group cannot be played back between points where the slowest state changes, and a one-state copy
reads every other state fast in the tools that do not evaluate `when`.

Before the stages are formed, every node inside the cell must reach at least two channel terminals
or a gate, and every gate node must be an input, a rail or a channel node. A node that one channel
alone reaches ends a broken series chain (an enable device left out of ebufn_2 leaves `net2` with
only the source of `XP3`), and the error names the SPICE file and line of that device. A gate that
floats in some input state is an error naming the device and the state.

An input whose edge moves an output between high impedance and a driven level gets a
`three_state_enable` arc (the edge that leaves high impedance) and a `three_state_disable` arc (the
edge that enters it). The sense is that of the enabling or disabling edge: for ebufn_2, `TE_B`
falling enables (`negative_unate`) and rising disables (`positive_unate`), as in the kit. Each
side state of such an arc fixes the level the output is driven to (`A` for ebufn_2), so the side
states are the arc's rise and fall tables and need no `when`; an arc gets `when` arcs only when
two of its cubes drive the same level. The combinational `A` arc holds only the enabled states.
Enable and disable arcs share their pins, so their type is part of the arc's name
(`TE_B->Z(three_state_enable)`), which is also the name that `own:arc` rows use.

The kit writes einvn_2's three-state arcs as `three_state_enable_rise` and
`three_state_disable_rise` groups, each with the `Z` rise tables only. The comparison reads a
group of such a one-edge type as that edge of the enable or disable arc: the arc must drive that
edge (an enable rise is `Z` to 1, so a cube that drives 1; a disable rise is 0 to `Z`, so a cube
that drives 0) with the group's sense, or the group is a miss, and an edge that discovery has and
the kit writes no group for is an extra.

A kit `when` is matched with discovery's cubes by the side states that it covers, among those that
sensitise the arc. The kit often writes a shorter cube than discovery, without a side input whose
value the sensitisation already forces (with `X = (A & B) | C`, the arc `A -> X` is sensitised only
with `B = 1` and `C = 0`, so a kit `!C` and discovery's `B&!C` name the same state). A kit `when` is
a match when it covers exactly the states of one of discovery's cubes, and its sense is then
compared. One that covers states of two cubes, part of a cube or no sensitising state is a miss
with that reason, and a discovery cube that no kit `when` matches is an extra.

`worstarc discover` compares all eleven cells with the shipped Liberty of both corners and writes
`build/reports/discovery.md`; `make doc/discovery.md` writes the short summary that is committed,
and `make discover` fails when the committed summary differs from a fresh one. The function check
lists each state where discovery floats or drives another level than the kit, so a PMOS dropped
from a221oi fails with `Y floats in 3 of 32 states where the kit drives 1`.

## Characterisation

| Figure | Definition |
|---|---|
| Delay | output crossing of `output_threshold_pct` minus input crossing of `input_threshold_pct`, linearly interpolated, taken at the last crossing so that a Miller excursion is passed over |
| Slew | time between the slew thresholds divided by `slew_derate_from_library` |
| Pin capacitance | charge into the pin over the input ramp, over VDD, at an input slew of 130 ps times the corner's slew ratio (1 at typ, 1.5 at slow) with 9.6 fF times the drive on the output (plus a three-state output's own capacitance), the largest over the pin's side states, for each input edge apart: `rise_capacitance` from a rising input, `fall_capacitance` from a falling one, and `capacitance` their mean. The ramp runs where the straight line through the input's slew thresholds leaves and reaches the rails, which on the testbench's ramp is the ramp itself |
| Default arc | at every table point, the delay and slew of the side state with the largest delay |

OpenSTA 3.1.0 reads no receiver capacitance, so on a net loaded by pins the pin capacitance alone
sets each driver's load, and the NLDM table it is read in was built on a linear capacitor. How much
of its Miller charge a receiver draws inside the driver's transition depends on the receiver's own
load and on the driver's edge against the receiver's own speed. A receiver that drives one small
cell switches while its input is still on its edge and draws nearly all of it. A receiver that
drives eighty inv_1 hardly moves during the edge and draws little. One figure must serve both, so
the pin capacitance is the charge over the whole input ramp with 9.6 fF a drive on the output and a
130 ps input slew at typ. In a path the drivers' edges and the receivers slow down together at the
slow corner, so the measuring slew is scaled by the corner's slew ratio: 1.5 at slow (195 ps), the
median, over every built state, of the slow corner's output slew over the typical one's at the
template's third slew with 9.6 fF a drive. At this point a chain whose side receivers each drive one
inv_1 and a chain whose side receivers each drive eighty (about 290 fF, near inv_1's
`max_capacitance` of 300 fF) read worst errors of about the same size, one fast and one slow, at
both corners, and every path case holds its bound (Results, sections Pin capacitance and Whole
paths). The path cases do not hold a side receiver lighter than one inv_1. The figure also reads a
driver's own delay into a single receiver slow, because it holds more charge than the driver has
delivered when its output crosses its delay threshold.

The figure is checked against a second simulation (`make pinload`): inv_1 driven by a ramp at the
same point in a fresh deck of the path check (`tests/cases/pin_load/receiver.toml`), whose charge
over the ramp must match each written edge within 2 % and in the same order. The case gives the
nominal corner's slew, which the check scales by each corner's slew ratio, and the check fails when
the case's slew or load differs from the build's point.

The input is a straight full-swing ramp of 40 equal PWL segments whose 20 to 80 % time equals the
index slew times the derate. Side inputs are held at their levels. The load is a capacitor in
series with a 0 V source that reads its current. One ngspice process runs every point of one cell
at one corner through `alter` commands, with `num_threads=1` and `reltol=1e-4`.

The window ends at the expected output crossing plus six expected output slews, and `tmax` is
1/40 of the expected output edge. The expected delay and slew are interpolated between the two
nearest points already simulated on the same slew or the same load, or carried on from the two
below, and never taken as faster than the nearer of them. The first point of a state has a 1 ns
window. A point whose output does not reach 98 % of the swing is run again with a four times
longer window. A point whose window ends before its own crossing plus four slews, or whose largest
time step within one slew of its crossing is more than twice 1/40 of its own edge (slew over 0.6),
is run again with that window and `tmax`. A point is run again at most six times and then stops
the build. The step check matters because an estimate can be far off. Before it, 5 to 10 % of the
points of a cell were run with fewer than 20 steps over the edge (mux2 `A0` falling at 18.6 ps and
23.4 fF had 10 steps in its whole current window), and the current rebuilt from such a run missed
the voltage by 2.7 % of VDD. When the estimate took one neighbour scaled by the load ratio, 2,900
points of the nine-cell build ran twice; interpolation brought that to 547.

The slew axis is the kit template's `index_1`. The load axis is its `index_2` scaled by the drive
(the widest NMOS on the output over the 0.74 µm output NMOS of inv_1), except the first point of
1 fF. Both axes then gain midpoints, and each arc and output edge has its own grid, shared by
the arc's side states. Each state is judged on the linear interpolation of its own table. Where the
delay or slew misses by more than half the arc bound (2.5 % or 1 ps), or either receiver
capacitance misses 0.9 of its bound (4.5 % or 0.18 fF), at the midpoint of an interval, the
midpoint joins the arc's axis. Rounds go on until every probed interval passes at every point of
the other axis.

Which midpoints are simulated is the screen's choice. On each line of the grid (one point of the
other axis), for every state and every quantity, the linear-interpolation error at the midpoint of
an inner interval is estimated from the grid's own values: the second divided difference D at each
of the interval's two nodes gives D h² / 4 (h the interval's width; a parabola's error at the
midpoint). The midpoint is simulated where the larger of the two estimates, of either sign, passes
0.4 of the refinement bound at the interval's ends, and always in the first and last interval of
each axis, where a node has one neighbour only. The screen is taken afresh each round, since an
added point changes its neighbours' estimates; it costs no transient. An interval that passed a
probe is judged again at each point that a later round adds to the other axis, and nowhere else,
because its own points do not move. A midpoint that joins already holds its row of points, so only
the probes that pass cost extra transients.

The share of 0.4 and the end rule were chosen by the judge study of Results (the build section),
which replayed each rule on the 53,610 points that the earlier judge (every interval at every
point of the other axis) simulated for the eleven cells at both corners, and judged each rule's
final tables at every one of those points. The screen at 0.4 needs 169.7 points a state and edge
against 257.7 and passes no point past the whole bound; at 0.5 it passes two (xor2_1 `B->X`
receiver capacitance 2, 1.35 of the bound), so 0.4 keeps a step of the share to that. The centre
of a grid cell as one probe for its two edges, where the second differences agree in sign, was
tried and not taken: the sign agreed in 0.4 % of the cells with every quantity counted, and even
with differences below 0.1 of the bound taken as either sign, a centre that misses carries both
axes' errors, so it split more and needed more points than the earlier judge. The screen does not
see a bump inside an inner interval that leaves every node on a line, since its second
differences are zero; that is the rule's listed miss in the design review, and the between-points
check of `signoff arcs`, the receiver check and playback judge the written tables at points that
no rule chose.

An axis holds at most 25 points. A round that would pass that count, or would leave an interval too
narrow to split at six digits, adds nothing, and the intervals that missed in it are judged at the
whole bound (5 % or 2 ps, and 5 % or 0.2 fF); what still misses there is the arc's residual.

Receiver capacitance has a ridge where the output switches inside the second half of the input
edge (a21oi `A1` rising at 329 ps: 5.06 fF at 1 fF and 3.98 fF at 6.6 fF). Judged at its whole
bound with every interval judged everywhere, two draws of the off-grid check (seeds 20261222 and
20261223, 1,152 cases each) found at worst 0.96 of the bound, so the grid grows on 0.9 of it. In
one-off counts over the nine cells and both corners, 0.8 of the bound took 2,500 transients more
than 0.9, and 0.75 took 6,100 more than the whole bound. The sum rule of delay and slew (half the
bound) was not tried, since 0.75 alone would have pushed CI on two cores near its hour.

An arc whose delay or slew still misses is left out of the library. An arc whose receiver
capacitance still misses keeps its delay, transition and current tables and loses only its
receiver tables, so a reader falls back on the pin-level group. The build prints either with the
worst error of each state and keeps it in `build/reports/build.json` (the second as
`ARC(receiver)`), and `make check` fails unless it stands in `signoff/pending` as
`own:arc:CELL/CORNER/PIN->OUTPUT` with its error.

Each `when` arc is refined on the tables of its own states. An arc without `when` groups over
several states (merged cubes) takes the delay and slew of the slowest state at each point. Every distinct pair of axes of a cell and edge gets its own
`lu_table_template`, named after the cell, the edge and the shape.

A transient that ngspice finished is cached as a waveform whether its window was long enough or
not, and the build measures the cached form of a new waveform too, so a second build of the same
cells asks for the same points and runs no transient. A build of fewer cells or corners than the
full set (`worstarc build --cell X` or `--corner K`) writes
`build/lib/partial/CORNER/worstarc_sg13g2_CORNER_partial.lib` and `build/reports/build_partial.json`,
so it never replaces a corner library or the build report that the pending gate reads.

Each job also stores its measured result in `build/results/CORNER/CELL.pickle`, under a hash of
the measuring sources, the cell's deck (which holds the parsed devices), the kit library that gives
the header, and the models, `.spiceinit` and ngspice version. `worstarc build --merge --cell X
--corner K` characterises only X at K, takes every other cell of K from its stored result and
writes the whole corner library and its entry in `build.json`. A stored result whose hash differs
from the present one is refused with its file name. The faults use this, so each builds only the
cell that it patches, at one corner. The writer, the checks and the command line are not in the
hash, so a patch to the writer reuses every stored result.

### Three-state outputs

The deck of a cell with a three-state output adds, on that pin, a source behind a 1 Ω resistor
and a switch (`ron` 1 Ω, `roff` 1 TΩ). Each point sets all three with `alter`:

| Arc or figure | Source on `Z` |
|---|---|
| `A` to `Z` (combinational) | switch open |
| `Z` capacitance with the driver off | switch closed, the source ramps `Z` over the swing with `TE_B` high, at the template's third slew; the charge it delivers over VDD is the capacitance, the largest over the states in which `Z` floats (`A` low and high). `PIN_LOAD` of 1 aF is left on the load capacitor |
| `three_state_enable` | the source holds `Z` at the other rail from the start and the switch opens between 8 and 10 ps, before the input ramp starts; the edge is then measured like a delay and slew. Z to 1 is rise, Z to 0 fall (as OpenSTA reads them) |
| `three_state_disable` | the switch stays closed and the resistor is 10 kΩ, to the other rail. The delay runs from the input threshold to where `Z` has moved 10 % of the swing from the level at which it started; that level is off the rail, because the driver feeds the resistor (0.117 V at 0 to Z at typ, 0.812 V of 1.08 V at 1 to Z at slow), and must lie nearer its own rail than the other. 0 to Z is rise, 1 to Z fall. The transition tables hold the driver's own turn-off: twice the time in which the current that the driver delivers into `Z` falls from 80 to 50 % of its value when on, over the derate, which is the 20 to 80 % time of a linear turn-off with the same upper half. That current is the load capacitor's current, which ngspice gives, plus the pin's own capacitance times the slope of `Z`, plus the pull resistor's current. The lower half is left out because einvn_2's second stage puts a shoulder near 20 % there, on which the crossing jumps by 5 ps between neighbouring slews |

A disable transition must not be the pull resistor's RC edge, which no design has. OpenSTA takes the
largest slew over the arcs into a pin, so on a bus, where one driver turns off as the other turns
on, that slew would stand for the net's edge, and the `bus` path read far outside the path bound with it
(`doc/results.md`). The Liberty reference manual's table of timing types gives a disable arc's rise
as 0 to Z and its fall as 1 to Z, and the parts of the Liberty documents that could be read here say
nothing of what its transition tables must hold. OpenSTA warns on a disable group without them
(warning 1210) and then gives the arc a zero slew, which wins every minimum merge. The driver's own
turn-off is measured by the same run and stays below the enabling driver's slew at the bus's input
slews, so the net's slew is the edge that is really made. The turn-off follows the input slew and
hardly the load, so every load of a slew takes the turn-off measured at the cell's third load.

The `Z` capacitance of each edge is measured before any `Z` table. The `Z` tables are indexed by
the external load plus it (the load axis of the cell plus 5.724 fF rise and 5.040 fF fall at typ,
in the build of `doc/results.md`; 5.669 and 4.961 fF at slow), and each deck places the index minus it. `signoff` places the
whole index as an outside capacitor instead, so its `arcs` items of ebufn_2 read the tables about
5 fF light; they stand open in `signoff/pending` under a `tool:` row, and the `named` path case
(ebufn_2 into inv_1 over a short net, timed by OpenSTA against ngspice) stands in. `Z` carries
`capacitance`, `rise_capacitance` and `fall_capacitance` from that measurement.

The side states of an enable or disable arc fix the level that `Z` is driven to, so each state gives
one output edge. A `when` group of such an arc holds the tables of the edges that its states drive. When
one level has a single cube and the other two, that cube's group has one edge only, which Liberty
allows for a three-state group. The related edge is the one that the sense names: `TE_B` falls to enable and
rises to disable. With a slow `TE_B` edge both delays can be negative, since the driver turns on or
off before `TE_B` reaches its threshold; the measurement keeps the sign, and fails only when `Z`
moves before the input starts to.

ngspice 45 stops with `timestep too small` when `tmax` divides the time of an input breakpoint
exactly (seen at an ebufn_2 disable point, 2e-14 s against a ramp that ends at 126 ps). It has also
once written 22 rejected time points after the last accepted one, so that time went back from
3.269 ns to 3.040 ns (a21oi `B1` falling at 952 ps and 39 fF, `tmax` 13.945 ps). A waveform whose
time goes back is refused, also from the cache. Either point runs again with `tmax` times
0.97, within the six runs again that a point has. The path check's transistor-level runs follow
the same rule from the same code (`nudged_step` in `worstarc/kit/ngspice.py`): a path deck that ngspice
stops this way is run again at `tmax` times 0.97, at most six times, and the log of each stopped run
is kept beside the deck as `ngspice.N.log`. No committed path case needs it at the path check's
`tmax` of 4 ps.

## CCS and receiver capacitance

Every timing group that has delay tables carries `output_current_rise` and `output_current_fall`,
with one `vector` for each point of its grid, taken from the same transients as the delay and
slew. A group over several states takes, at each point, the vector of the slowest state, as it
does the delay.
Disable groups carry none, because once the driver is off `Z` follows the testbench's 10 kΩ pull
and not the cell.

| Item | Rule |
|---|---|
| Current | the current into the index load, `index_2` times dV/dt of the output, positive for rise and negative for fall, in the library's current unit |
| `reference_time` | the input's crossing of `input_threshold_pct`; `index_3` is the absolute time of the same run, in the library's time unit |
| Start | where the output last leaves its starting rail (moves 0.01 % of VDD) before half the swing, so a Miller excursion beyond the rail is passed over; the voltage is rebuilt from the rail there |
| End | where the current has fallen below 2 % of its peak for good and the output is within 0.2 % of VDD of the other rail |
| Samples | the two ends and the peak; the interval with the largest lost charge (the integral of the absolute difference between the piecewise-linear and the simulated current) is split at its midpoint, moved to the nearest simulated time inside it, until both bounds hold |
| Bounds | the voltage rebuilt by integrating the vector into `index_2` within 0.5 % of VDD of ngspice between 5 and 95 % of the swing (from the start on, and from the last early turn on where the output turns back before half the swing), the vector's charge within 1 % of `index_2` times the swing, and the delay and slew of the rebuilt voltage within 4.5 % or 1.8 ps of the measured ones, 0.9 of what `worstarc check ccs` allows. On a slow edge 0.5 % of VDD is several picoseconds (ebufn_2 enable at 2.5 ns and 13.9 fF: 2.5 ps against a 20 ps delay) |
| Limit | 40 samples; a point that misses the bounds with 40 leaves out every current vector of its arc, in all its timing groups and at both edges, and the build goes on. The arc keeps its NLDM and receiver tables, the build prints each point that missed with its cell, corner, arc, state and error and keeps them in `build/reports/build.json` as `vectors_omitted`, and `make check` fails unless the arc stands in `signoff/pending` as `own:ccs:CELL/CORNER/ARC` with its error. Such a row names one arc and is held to the build report, so it never covers the read-back, which stays a gate; `worstarc check ccs` accepts a timing group without vectors only for an arc that the build report lists |
| Template | one `output_current_template` for each sample count, `current_1x1xN` |

The current is taken from the output voltage and not from the source in series with the load
capacitor. Under the trapezoidal rule that branch current rings from step to step (inv_1 at
240 fF: 1.5 µA in alternate steps long after the edge), and a vector whose samples fall on
alternate steps lost 1 % of its charge. The slope comes from a cubic spline through the run's
points. For a three-state output the same rule gives `index_2` times dV/dt, since `index_2` holds
the pin's own capacitance, whose current no source in the testbench reads.

Two corrections keep a rise vector positive and a fall vector negative. Where the output moves a
little, turns back without reaching its rail and then makes its edge (xor2 `B` rising at 18.6 ps
and 23.4 fF: up 28.7 mV, back to 20 mV), the current before the last turn is replaced by its
positive part, scaled to the charge that the load holds at the turn. The rebuilt voltage is judged
from the turn on, since before it the vector holds only the net charge and no current of one sign
can follow an excursion that comes back. xnor2 `B` falling at 18.6 ps and 6.6 fF at the slow corner
falls 6.5 % of VDD during the input ramp, climbs back to 0.9 %, and only then makes its edge: judged
from the start, 40 samples left 6.15 % of VDD, above the 5 % floor of the judged band; judged from
the turn, 22 samples meet every bound (18 at typ). A CCS reader therefore does not see such an
early excursion; the delay and slew of the rebuilt voltage still meet the measured ones. A sample of the wrong sign
after that (a21oi `B1` rising at 1 fF, -0.8 % of the peak between two humps) is set to zero. The
bounds are judged on what is written.

Receiver capacitance is measured on the related pin of every point, from the charge that its
source delivers, with both segments in time order. On a rising input, capacitance 1 is the charge
from the lower slew threshold to the delay threshold over that voltage step, and capacitance 2 from
there to the upper slew threshold. On a falling input, capacitance 1 runs from the upper slew
threshold down to the delay threshold, and capacitance 2 from there to the lower one.

| Group | Grid and states |
|---|---|
| timing group | `receiver_capacitance1_rise`, `receiver_capacitance2_rise` and the fall pair, where rise and fall are the related pin's edge. They lie on the grid of the output edge that this input edge drives in the group, and take the slowest state at each point. In a non-unate default group, where an input edge drives both output edges, the like edge is taken (input rise on output rise) |
| pin (`receiver_capacitance`) | over the template slews at the cell's third load, each segment the largest over the states that switch the pin. The slews gain midpoints in rounds, up to 25 points, where either segment misses 2.5 % or 0.1 fF, and each distinct slew axis gets its own one-axis `lu_table_template`; at 25 points the last misses are judged at the whole bound (5 % or 0.2 fF), and a pin that still misses loses its group, stands in `build.json` as `PIN(receiver)` and must be listed as `own:arc:CELL/CORNER/PIN(receiver)` |

## Nets and solver

The RC nets live in `tests/cases/nets/` as small TOML files, and `worstarc/kit/nets.py` expands each
into one node list, from which it writes the SPEF section for OpenSTA, a SPICE subcircuit for
ngspice and the conductance and capacitance matrices for the solver. A ladder is split into pi
sections, so each end node carries half a segment. A net with several receivers joins each of them
to the far end through `pin_ohm` (one Via1 cut, 20 Ω).

| Net | Kind | Length | Segments | Receivers |
|---|---|---|---|---|
| short | lumped, 15 Ω and 3 fF | | | 1 |
| ladder_200um | ladder | 200 µm | 4 | 1 |
| pi_300um | pi | 300 µm | 1 | 1 |
| fanout_200um | ladder | 200 µm | 4 | 3 |
| ladder_1mm | ladder | 1 mm | 10 | 1 |
| ladder_2mm | ladder | 2 mm | 40 | 1 |
| ladder_2mm_400ff | ladder, 400 fF beyond the far end (`far_ff`) | 2 mm | 40 | 1 |

Every wire is minimum-width Metal2, at 0.515 Ω/µm and 0.093 fF/µm from the kit's technology LEF.

`worstarc/playback/solver.py` integrates `C dv/dt + G v = i` with the trapezoidal rule at a fixed step `h`.
With `A = 2C/h + G`, one LU factorisation of `A` gives the step matrix `A⁻¹(2C/h − G)` and the
driver column `y = A⁻¹ e_d`, so a step is `x = A⁻¹(2C/h − G) v(n) + y i(n)` followed by
`v(n+1) = x + y i(n+1)`. The driver node is the only nonlinear one: `v_d = x_d + y_d i(t, v_d)` is
solved by Newton's method inside a bracket, to 1 µV in at most 30 iterations; after 8 iterations
a closed bracket is halved. A source whose current jumps across the balance point leaves a bracket
that closes on the jump, and the node is held there by the current between the two sides that
balances the step. A step whose bracket never closes fails with the case and the time. Every source enters through this one path, the PWL
current of the linear check included, and the new current has weight 1. With a weight of one half,
each step would deliver 75 % of the charge and every playback would run about a third slow.

| Item | Rule |
|---|---|
| Step | 1/100 of the source's shortest edge, at most 1 ps, unless the caller gives it |
| Receiver | a capacitor at its node that holds capacitance 1 until the node crosses the delay threshold in the direction of the edge in progress, and capacitance 2 after it. The step in which it crosses is split at the crossing, and `A` is factored again |
| Stop | once the time has passed the source's last breakpoint and no node has moved by more than 0.1 % of VDD over the last 5 % of the elapsed time. A rail is not a stop condition, because a current vector holds its charge only to 1 % and a PWL current settles at its charge over the total capacitance |
| Cap | 200,000 steps; a run that reaches it fails with the case's name and the node that still moves |

The stop rule judges movement over a window that is 5 % of the elapsed time, so a source that
still drives a current after its last breakpoint can stop a run early: 1 µA held after 1 ps into
1 fF stops at 1.28 ps, because the node moves only 0.06 mV in the window. The sources of the
playback end at zero current, the CCS driver after the vector's last sample and the PWL of the
linear check at its last point. The case is kept as a listed miss (design review row 50).

`worstarc check solver` drives every net case at both corners' VDD with the same PWL current, whose
charge moves the net by VDD (up to its peak at 15 ps, down to 60 % of it at 50 ps and to zero at
90 ps), in the solver and in
ngspice (`worstarc/characterise/decks/linear.sp`, which instantiates the net's subcircuit). ngspice runs to the
solver's stop from rest (`uic`, because the net has no DC path to ground) with `reltol` 1e-5. Every
ngspice sample at every node must lie within 1 % of VDD of the solver, which is read linearly
between its steps. The check writes `build/reports/solver.md` with the worst error of each case,
its node and time, and the step count, and prints the time a step on `ladder_2mm` as a benchmark
(the budget is 20 µs). It is an accuracy gate.

### CCS playback

The CCS driver (`worstarc/playback/driver.py`) reads one timing group's vectors back from the written
Liberty. At each of the two grid slews around the input slew, each load `c` of `index_2` gives a
trajectory whose voltage is the vector's charge over `c`, integrated exactly over each linear piece,
so the voltage is quadratic between samples. Each trajectory is tabulated as the time at which it
reaches 400 voltage levels (denser near both rails) and its `dt/dv` there, and the two slews are
blended level by level with the linear weight of the slew. At the present time and node voltage,
the two loads whose crossing times bracket the time give a weight, the load and the slope are
interpolated with it, and the current is the load over the slope. Past the lightest or heaviest
load the same formula extrapolates, and an equivalent load at or below zero gives no current. In a
default group the crossing times need not rise with the load, because neighbouring grid points can
take their vectors from different side states; there the node keeps to the ordered run of loads
around the case's load.

| Phase | Current |
|---|---|
| Before the node has moved 0.2 % of VDD | one trajectory, blended in time between the two slews and the two loads around the case's load, each mapped between its first sample and its crossing of that band; the hand-over to the level tables is linear across the band, and before the first sample the current is zero, since the level tables extrapolated back that far give a current that would start a node at rest |
| The edge | the crossing-time interpolation above |
| Past the lowest final level of the trajectories | the current there, tapered linearly to zero at the far rail; past the rail the same line pulls the node back |
| Wrong sign at the starting rail | zero, so a vector of the wrong sign leaves the node at its rail |

A three-state output's `Z` capacitance is placed at the driver node (the solver's
`pin_capacitance`), and the outside capacitor is the `index_2` value less it, since the vector is
`index_2` times the simulated dV/dt. The step is 1/100 of the 10 to 90 % time of the trajectory at
the case's load, at most 1 ps.

Any other output's vectors hold the load current only. The cell's own output capacitance takes its
share of the device current at the rate at which the lumped load moved, so on a net whose driver
node moves at another rate the split differs. On an RC net the driver therefore places that
capacitance `C` at the driver node and takes each vector of load `c` as the device current
`I c' / c` into `c' = c + C`. `C` comes from the group's own vectors: at the fastest slew the input
has finished before the output moves far, so at one output voltage the device current is the same
for every load, and two neighbouring loads `a` and `b` give
`C = (I_b − I_a) / (I_a / c_a − I_b / c_b)`. The median over 40, 50, 60 and 70 % of the swing and
over the four pairs of the heaviest five loads is taken (1.6 fF falling and 1.8 fF rising for inv_1,
16 fF rising and 24 fF falling for buf_8 at typ). A lighter load crosses these levels while the
input or an inner stage still moves, so its pair reads the capacitance high (buf_8 falling gave
26 fF from the pairs of the third load on, against 23.9 fF in ngspice with the input held). The
pairs are counted from the heavy end, because grid refinement adds loads mostly at the light end.
A three-state output's vectors already hold the current into its own
capacitance, and the estimate gives zero there. On a lumped load the output capacitance cancels
exactly, so it is left out.

The transistor-level reference is `worstarc/characterise/decks/net.sp`, which the path check also fills. For a
lumped case it holds the kit subcircuit of the driving cell, its inputs as the cell deck has them
(the library's straight ramp on the related pin and the side inputs at the group's state), a
capacitor on each output and the forcing source of a three-state output. The point is run and
measured by the characterisation's own code, with the NLDM lookup's delay and slew as the estimate
for its window, so delay runs from the input's delay-threshold crossing to the output's with the
library's thresholds and derate. A group without `when` over several side states runs every state:
its delay is held to the slowest state and its slew to the range of the states. A disable group
has no vectors, and its tables are held to the direct run.

An RC case drives a net case with the receiver cell at every far end (sg13g2_inv_1 at `A`), in
`worstarc/characterise/decks/net.sp` with the receiver's kit netlist, its other inputs at a state that
sensitises the pin and its output loaded by its cell's third load. In the solver each receiver is
a capacitor that holds capacitance 1 until its node crosses the input delay threshold and
capacitance 2 after, read from the receiver's timing group at its input slew and its output load.
The first run looks the receivers up at the driving arc's NLDM slew at the net's whole
capacitance, each later run at the far-end slew of the run before, until that slew moves by less
than 1 %; a case that has not settled after 4 runs fails with its name. Delay and slew are
compared at the driver pin and at every far end, and the ngspice window runs until the far ends
have settled as well.

Each RC case is also driven from NLDM through an effective capacitance (`worstarc/playback/ceff.py`),
reported beside CCS and not bounded. The net, with the receivers at capacitance 1 and a
three-state driver's own capacitance at the near end, is reduced to a pi model (near capacitance,
resistance, far capacitance) from the first three moments `y1`, `y2`, `y3` of its driving-point
admittance: far `y2²/y3`, resistance `−y3²/y2³`, near `y1` less far. The driver is a saturated ramp
behind `R_d`, the slope of the table's 20 to 80 % time (slew times derate) against load over ln 4,
held below 0.95 of the value at which a step alone gives the table's time at that load. The slope
of each load interval is placed at the interval's middle and interpolated linearly between the
middles (held at the end values beyond them), so `R_d` is continuous in load. For a trial `Ceff`
the ramp's start and duration are solved so that the voltage on `Ceff` meets the table's delay and
slew; that ramp drives the pi model, and the trial returns the charge delivered up to the delay
threshold over the voltage step to it. `Ceff` is the trial whose returned value lies within 0.1 %
of itself. The search starts at the total capacitance, which a net without resistance returns,
then takes the near capacitance, and closes that bracket by Illinois false position in at most 40
more trials. The ramp and `R_d` of that trial then drive the whole net. A map that stays on one
side of its diagonal over the bracket fails with both ends' values, and one that jumps across it
fails with the bracket, its width and the values at its ends.

The interval slope itself was first taken for `R_d`. It jumps at every grid load, and so does the
map: einvn_2 `A->Z` falling at typ into 3 mm of minimum-width Metal2 (design review row 91) returned
222.6 fF for 218.5 fF and 219.3 fF for 224.5 fF across a grid load at 221.0 fF, so plain iteration
cycled and no trial could meet its diagonal. With the interpolated slope the same map rises
smoothly through its diagonal at 222.0 fF (`doc/results.md`, NLDM through Ceff).

A playback case that cannot run (an ngspice, measurement, driver, solver or Ceff error) becomes a
miss with its reason in the report and the CSV, a row for each node of an RC case, and the run goes
on with the other cases, writes every report and exits non-zero. Where only the Ceff step fails,
the case's CCS figures are kept and judged beside the reason.

OpenSTA times the same RC cases with `dmp_ceff_two_pole` and with `ccs_ceff`, in one run a corner
(`sta/playback.tcl`). Every state of a case is its own bench in one netlist: the driver with its
side inputs held by `set_case_analysis`, the net from SPEF and an inv_1 at every far end with its
output loaded as in ngspice. As in the path runs, every pin that case analysis holds constant is
disabled, because OpenSTA 3.1.0 otherwise merges the slews of those arcs. The run reads the arrival
and slew at the driver pin and at every receiver pin for the output edge, and takes the slowest
state's, as for ngspice. `report_dcalc` under `dmp_ceff_two_pole` gives OpenSTA's pi model and
`Ceff`. These are read only where one timing group joins the two pins, because the report lists
every group and does not say which one case analysis takes. `report_dcalc` is not run under
`ccs_ceff`, since OpenSTA 3.1.0 crashes there on an RC net. Note that `sta_cond_default_arcs_enabled`
stays at its default of 1, because at 0 OpenSTA 3.1.0 also drops the arcs of cells that have no
`when` groups at all (a21oi_1 `A1->Y` read no arrival). A `when` group's delay is then the group's
own, but its slew is the largest over every group of the arc, the other `when` groups included
(the default group study of the results).

Every RC case also has a lumped counterpart, named after it with `/net_total`: the same driver,
slew and edge into one capacitor of the net's whole capacitance, which is the wire and the pin
capacitance of every receiver. It runs as a lumped case in ngspice, in CCS playback and against
the NLDM lookup, and is held to the same bound. OpenSTA times it too, with the load on an output
port and no SPEF. The pair shows how far each method moves once the wire has resistance.

`tests/cases/playback.toml` holds four cases for every timing group and output edge of both written
libraries (800), drawn by `worstarc playback --draw` with seed 20261222, and 70 RC cases a corner.
An RC case takes one group of the cell, a `when` group or the group of an arc without `when`
groups, both of its edges, and a slew drawn off its grid in the same way. Cell number `i` takes the
nets `3i` to `3i + 2` in the sorted list of the single-driver nets, passing over a net whose
capacitance lies beyond the cell's largest load, and buf_8 and ebufn_2 take `ladder_2mm`. A net
that fewer than four cells reach is then given to further cells that can drive it. Only the three
cells of drive 2 and more can drive the 586 fF of `ladder_2mm_400ff`, so it is under three. Each coordinate lies in a
random interval of that group's own grid, at least 10 % of the interval from both ends, so no case
is a point that the build simulated, since every build point lies on a grid value in one axis at
least. Every cell has a case in the last interval of each axis. `tests/cases/playback_probes.toml`
keeps cases that other draws found to miss, and the RC cases of design review finding 20 (buf_8
rising at 135 ps into both ladders and into `ladder_2mm_400ff`). The nets that only probes use
(`metal2_narrow_3mm` and `fanout_m1_1mm`, from draws with seeds 20261231 and 20261229) are kept out
of the rotation, so the committed draw stays as it was drawn. Some probes were drawn while the library
still wrote a group without `when` beside the `when` groups. Such a case now runs as one case of
each `when` group of the arc that has its edge, at the same point and named after it with `@` and
the condition, so each state is held to its own group. The draw itself was renewed once that group
was gone.
`worstarc playback` checks the case list against the
libraries and fails on a case near a grid value or a group without a case. It runs one worker a
cell and corner and writes `build/reports/playback.md` and `playback.csv` with, for every case, the
ngspice, CCS and NLDM figures, each error over its bound, the largest voltage difference from
ngspice over the ngspice edge in % of VDD, and the solver steps, with a row for the driver pin and
every far end of an RC case. CCS must lie within 5 % or 2 ps (the larger) of ngspice, and on a
lumped load of the NLDM lookup too, for delay and slew. A written arc that misses
fails the check; the fix is a change to the method, or an `own:ccs` row in `signoff/pending` with
the measured error, after which the build leaves out that arc's vectors and the playback runs its
cases in ngspice and against the NLDM lookup only.

## Checks

`signoff run signoff/worstarc.toml` simulates the written tables again at grid points, between
points and at bends, compares them with the kit's tables and reads the libraries in OpenSTA and
Yosys. The project checks what it leaves out: discovery against the kit, reading and mapping with
the written libraries, whole paths timed by OpenSTA against ngspice within 10 % (with
`dmp_ceff_two_pole` and with `ccs_ceff`, which reads the current vectors and receiver tables), and
the solver and the two checks of the current-source data:

| Command | Check |
|---|---|
| `worstarc check ccs` | reads every written Liberty back with liberty-parser. Each timing group with delay tables must hold one `output_current_rise` and one `output_current_fall` whose vectors cover its grid once. Each vector needs a `reference_time`, at least three samples, `index_3` increasing from zero or later, no current of the wrong sign, a last current at most 2 % of its peak, and a charge within 1 % of `index_2` times the swing. Rebuilt into its `index_2`, each vector must also give the group's delay and transition at that grid point within 5 % or 2 ps, which ties the vector's start and `reference_time` to the NLDM tables. A disable group must hold none. Every failing vector is printed with its error |
| `worstarc check solver` | the solver against ngspice on every net case with a PWL current, within 1 % of VDD at every sample and node (above) |
| `worstarc check receiver` | draws two off-grid points for every receiver table pair (seed 20261222 unless `--seed` gives another, a random interval of each axis and a share of it between 0.2 and 0.8), runs them afresh in ngspice, and holds both interpolated segments within 0.2 fF or 5 %, the larger. A timing group is compared with its slowest state there, a pin-level group with the largest state. It writes `build/reports/receiver.md`, or `receiver_SEED.md` for another seed |

All three are accuracy gates: they run in `make check` and fail it when missed.

### Whole paths

A path case (`tests/cases/paths/`) gives a Verilog netlist of kit cells, the input that switches,
the output, the input slew, the output load, a constant for every other input, and a net case for
each internal wire that carries one. OpenSTA times it from the SPEF that the net cases give and
writes SDF, a second OpenSTA run reads that SDF back and must give the same delays, and ngspice
simulates the kit subcircuits with the same nets, a rising and then a falling input in one transient
with a `tmax` of 4 ps. ngspice's own step control sets the steps on the edges, so `tmax` only bounds
the quiet stretches between them (Results, section Whole paths, gives its effect). OpenSTA's path
delay must lie within 10 % of ngspice's, unless the case is a listed miss, which names its figures
and cause and is printed without failing the check. One ngspice run of each path and corner serves
both calculators. A case without wires has no SPEF, and its nets are loaded by the receivers' pins
alone: `adder_carry` and `adder_sum` run the carry through all eight bits of an adder, and `compare`
a comparator, each written in `tests/cases/designs/` and mapped by Yosys onto the typical library
(`make path-designs`, committed with the generator's name), with every other input held at a
sensitising value and every other cell on the path's nets kept as a load. The two fanout-of-four
chains (`fo4_chain_20ps` and `fo4_chain_300ps`) run inv_1, nand2_1, nor2_1 and xor2_1 with every
inner net driving the next stage and three inv_1 that each drive one more inv_1. The two heavy
chains (`heavy_chain_20ps` and `heavy_chain_300ps`) are the same stages with each of those three
inv_1 driving twenty inv_1 (about 72 fF), so the side receivers hardly move during their input edge,
and `heavy80_chain_300ps` has eighty (about 290 fF) behind each. Their netlists are written by
`tests/cases/paths/heavy_chain.py`. A case may name a `[stage]`, one output pin whose arrival is
judged on its own, tighter bound; no committed case has one now. Every SPICE node of a net is named
`n_` and the net, since a bare name such as `gt` or `eq` is a word of ngspice's expressions and its
`wrdata` misreads it.

Case analysis holds the side inputs. OpenSTA 3.1.0, the version on this machine, still merges
into a pin's slew the slews of the arcs that case analysis disables: the arcs from or to a constant
pin, the `when` groups that the constants make false, and the arcs whose sense the constants remove
(in `three_state`, einvn_2's disable arcs with `TE_B` held low, and xnor2's `when !B` group of `A`
with `B` held high). OpenSTA's later change "dcalc: no slew merge for constant disabled arcs" skips
such arcs. The path check's Tcl disables each such edge of those that `sta::disabled_edges_sorted`
gives as disabled by constants, so only the arcs that the constants leave enabled set a slew. It
reads each `when` condition with the pins' constant values. An edge whose `when` holds and which
keeps some of its arcs stays, such as a `non_unate` arc with its side input held, which OpenSTA
also flags.

A net may have several drivers when every one of them is a three-state output, as on a bus. Each
driver joins the near end of the wire through the net case's `pin_ohm`. Case analysis cannot tell
which level a three-state output is driven to, so OpenSTA finds a path to both output edges; such a
case names the edge that each input edge makes (`output_edges`), and only that one is timed. OpenSTA
writes a three-state arc as a two-value `IOPATH` and does not read it back, so the SDF run also
reads the SPEF and calculates those arcs again.

`signoff/pending` holds one row for every part of the specification that is not built or not met,
with its reason. Rows that name a cell, arc, format, part or fault not built yet use keys of the
form `own:TOPIC:ITEM`. An accuracy gate (`arcs`, `reference`, kit median, unseen points, timed
paths, playback, solver, receiver accuracy and the CCS read-back) never stands on the list, and `make check` fails
when one does, when the file is missing or when a line cannot be read. The one exception is a row
on a `signoff` check whose reason starts with `tool:` and whose item names one cell, for items that
the command itself judges wrongly (the ebufn_2 `Z` load, above); the gate prints it as open and
names the own check that stands in. A `tool:` reason on a whole check, on every item (`*`) or on
an own gate still fails.

## Report

`worstarc report` (`worstarc/checks/report.py`) runs last in `make check`. It reads the build summary,
`playback.csv`, `receiver.csv`, both path reports, and `signoff`'s `report.json` and reference
tables, and writes `build/reports/report.md` with one PNG a class, and `gap.csv`. Errors are taken
as `signoff` takes them: a delay against the slowest side state, a slew against the range of the
side states. The classes are combinational arcs without `when`, `when` states,
three-state enable and disable, receiver capacitance, and CCS playback on lumped loads and on RC
nets. Each has a histogram against the kit's tables and one against direct ngspice runs, except
the receiver and CCS classes, for which the kit has no data. Disable arcs are compared with the
kit by reading the written tables at the kit's index points, because `signoff`'s reference tables
hold none. The direct runs of `Z` of ebufn_2 and einvn_2 and of every disable arc are the lumped
playback cases, and the `Z` items of `signoff` are listed as left out (design review row 77).
The gap table gives, for every net case and corner, the median far-end error of CCS playback,
NLDM through Ceff and both OpenSTA calculators on the net and on the lumped counterpart. Where
every case of a net falls on arcs whose vectors the pending list leaves out, its CCS cells read
"listed"; such a case still runs NLDM through Ceff, iterating the receivers on that method's own
far-end slews. A missing, empty or unreadable input, or a class without points, fails the report.
`make doc/report.md RUN="..."` writes the same page into `doc/` for one named run.
