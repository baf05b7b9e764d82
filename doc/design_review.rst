Design review
=============

Rows 1 to 10 are the findings of the design review of the plan, and rows 11 to 13 the cases of its
second reading. Later rows were found by the project's own builds and while its parts were added,
as each row says. Each row gives the failing case, its severity, the fix taken into the design (or
the reason for none), and the test or run that covers it. A row whose part is not built yet names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Drive taken as the total pull-down NMOS width gives a21oi 3, a221oi 5 and ebufn_2 4, so
       a221oi reaches 1.5 pF with a 23 ns output slew at the slow corner and no load point on the
       kit grid.
     - high
     - Drive is the widest single NMOS on the output over the 0.74 µm output NMOS of inv_1 (1, 2
       and 8). The first load of 1 fF is not scaled.
     - ``tests/test_characterise.py::test_max_capacitance_matches_the_kit`` (all nine cells)
   * - 2
     - ``tmax`` at 1/40 of an 18.6 ps input ramp, held through a long stop, costs 0.16 to 0.5 s a
       transient and puts CI at 70 to 109 minutes on 2 cores.
     - high
     - A 40-segment PWL ramp holds the input through its breakpoints. ``tmax`` is 1/40 of the
       expected output edge and the window ends six expected slews after the expected crossing,
       both from the nearest point already simulated.
     - ``test_point_against_a_fine_step_simulation`` (within 0.5 ps); the mean CPU a transient in
       ``doc/results.md``
   * - 3
     - A CCS window opened at 2 % of the peak current starts inside the Miller kick (a21oi B1
       falling, 18.6 ps, 1 fF), and the rebuilt voltage ends 7 % of VDD high.
     - high
     - A vector starts where the output last leaves its starting rail. Delay and slew already use
       the last crossings.
     - ``test_miller_excursion_is_passed_over`` for delay; ``test_vector_starts_after_a_miller_excursion``
       for the vector (no negative sample, start after the excursion)
   * - 4
     - Adding CCS samples where the rebuilt voltage error is largest stalls at 4 or 5 samples.
     - high
     - Split the interval with the largest lost charge at its midpoint (moved to the nearest
       simulated time inside it, row 25).
     - ``test_sampling_splits_the_interval_with_the_largest_lost_charge`` (both orders);
       ``test_a_waveform_that_needs_more_than_forty_samples_fails``; ``worstarc check ccs`` in CI
   * - 5
     - A table with 9 load points under a 7-point template makes ABC abort, so Yosys cannot map
       with a refined library.
     - high
     - One ``lu_table_template`` for every cell, output edge and shape.
     - ``worstarc map`` on every written library in ``make check``
   * - 6
     - Dropping a PMOS of a221oi leaves ``Y`` floating, so characterisation stops on a missing
       crossing, an error rather than a value.
     - high
     - The fault is a command fault on ``worstarc discover``, which fails on the function.
     - ``[[fault]] a221oi_dropped_pmos``; ``test_dropped_pmos_is_a_miss_on_the_function``
   * - 7
     - Rise and fall vectors swapped on the mux2 select arc give a playback that never crosses
       50 %, so there is no delay to compare.
     - high
     - Playback also reports the largest voltage difference over the edge in % of VDD. Until the
       solver is built, the read-back of the vectors fails the swap on its sign (a rise vector
       holds a negative current).
     - ``[[fault]]`` ``mux2_vectors_swapped`` on ``worstarc check ccs``; playback pending as
       ``own:part:playback_lumped``
   * - 8
     - With the xor2 ``when`` conditions inverted, ``signoff`` fails ``liberty`` and stops
       simulating those arcs, so no ``arcs`` item fails.
     - medium
     - The fault declares ``fails = "liberty"``.
     - ``[[fault]] xor2_when_inverted``
   * - 9
     - OpenSTA adds the ``Z`` capacitance of ebufn_2 to the net load, so tables indexed by the
       external load alone read 22 % (rise) and 32 % (fall) slow on a short net.
     - high
     - ``Z`` tables are indexed by the external load plus the ``Z`` capacitance of that edge.
     - not built; ``own:cell:sg13g2_ebufn_2``
   * - 10
     - A cache keyed on the deck alone returns stale results after a threshold change, ignores
       included model files and OSDI binaries, and hides a scaling fault planted before it.
     - medium
     - Raw waveforms are cached, keyed by the deck, every file the corner loads, the OSDI
       binaries and the ngspice version. Measurement always runs again.
     - ``test_cache_key_follows_included_model_files``, ``test_threshold_change_moves_the_measurement``
   * - 11
     - Falling receiver capacitances 1 and 2 defined from the lower slew threshold to the delay
       threshold are swapped in time: a pin of 2 fF before the threshold and 4 fF after it is
       written as 4 then 2, and a solver using the same definition hides it.
     - high
     - Both segments are defined in time order on both edges, and the solver switches in the same
       order (``doc/design.md``, CCS and receiver capacitance).
     - ``test_receiver_segments_follow_time_order`` (a B-source of 2 fF above 0.6 V and 4 fF
       below: 2 then 4 falling, 4 then 2 rising); the solver's receiver on both edges in
       ``tests/test_solver.py::test_receiver_switches_at_its_crossing``
   * - 12
     - The ebufn_2 ``Z`` current vectors hold only the external load's charge while ``index_2``
       adds the ``Z`` capacitance. At 1 fF external and an example 5 fF ``Z`` capacitance, a
       reader's rebuilt voltage stops at VDD/6 and never crosses 50 %.
     - high
     - For ``Z`` the vector holds ``index_2`` times dV/dt and the charge check integrates into
       ``index_2``. Playback adds the ``Z`` capacitance at the driver node of the solver's net.
     - ``worstarc check ccs`` (charge of every ``Z`` vector against ``index_2`` times the swing);
       the ``named`` path case timed with ``ccs_ceff``; playback pending as
       ``own:part:playback_lumped`` and ``own:part:playback_rc``
   * - 13
     - With the whole-path check not built, ``signoff/pending`` lists the 10 % path gate, every
       built check passes and CI is green with an accuracy gate on the list.
     - high
     - ``make check`` runs ``python -m worstarc.kit.pending``, which fails on a row for ``arcs``,
       ``reference``, median, unseen points, paths, playback, solver or receiver accuracy, on a
       missing file and on a line it cannot read. The path check is built.
     - ``tests/test_pending.py``; ``make check``
   * - 14
     - Refinement against the default arc, whose slew jumps where the slowest side state changes
       (xor2 ``B`` falling output: 54 ps and 168 ps at one point), grew the shared xor2 fall grid to
       49 x 17, took 66 of the 77 CPU minutes of the five-cell build and still left 316 midpoints
       missing.
     - high
     - Each arc and output edge has its own grid. Every side state of the arc is judged on its own
       table at each interval midpoint, and a midpoint joins the arc's axis when any state misses
       half the bound. The default arc is built from the states' tables and never refined.
     - ``tests/test_grid.py``; CPU minutes and remaining misses of the five-cell build in
       ``doc/results.md``
   * - 15
     - Two rounds of midpoints leave the intervals made by the last round unjudged. A state that
       still bends there (nor2 ``A`` rise at typ read 232 ps against 241.5 ps in ngspice between
       1.263 and 2.5074 ns in an early build) would be written without notice.
     - medium
     - The last round's intervals are judged against the full bound (5 % or 2 ps). An arc that
       misses there is left out of the library, printed with its error and kept in
       ``build/reports/build.json``, and ``make check`` fails unless it stands in
       ``signoff/pending``.
     - ``test_full_bound_after_the_last_round``, ``test_omitted_arc_must_be_listed``
   * - 16
     - With the B1 NMOS length doubled, the a21oi B1 fall tables bend at the slowest slew and the
       smallest loads more than two rounds of midpoints can follow (11.5 % to 17.5 % at typ, 6.1 %
       to 6.8 % at slow). The build leaves B1->Y out, so ``arcs`` has no item of it, and a fault
       declared on ``arcs`` is not caught.
     - medium
     - The omission rule stays. The fault is declared on the pending gate, which fails because the
       omitted arc is not listed.
     - ``[[fault]] a21oi_b1_length``
   * - 17
     - The ``three_state_enable`` and ``three_state_disable`` arcs of ebufn_2 both run from
       ``TE_B`` to ``Z``. Named by pins alone, they share one name, so their grids, tables and
       ``own:arc`` rows would overwrite each other.
     - medium
     - An arc that is not combinational carries its type in its name
       (``TE_B->Z(three_state_enable)``). Found by reading the arc names while adding the
       three-state arcs; nothing had been measured under the shared name.
     - ``test_ebufn_three_state_arcs``
   * - 18
     - An enable device left out of a three-state netlist leaves an internal node that one channel
       alone reaches (``net2`` of ebufn_2 without ``MP2``). Without a check, discovery found no
       pull-up for ``Z`` and reported a constant function with three_state ``A|TE_B``, without naming
       the broken netlist (run of ``discover`` on ``tests/cases/netlists/ebufn_no_enable_pmos``
       with the node check switched off in a one-off script).
     - medium
     - Every inner node must reach two channel terminals or a gate; the error names the node, the
       device and its SPICE line. A floating gate names the input state.
     - ``test_garbled_three_state_netlist_fails`` (both cases)
   * - 19
     - ngspice 45 stops with ``timestep too small`` when ``tmax`` divides the time of an input
       breakpoint exactly. An ebufn_2 disable point with the 2e-14 s floor step and a ramp ending
       at 126 ps stopped the build; the same deck ran with 2.1e-14 s and with 5e-13 s.
     - high
     - A point that ngspice stops this way runs again with ``tmax`` times 0.97, within the runs
       again that a point has (four then, six since row 25). Found by the first ebufn_2 build and
       a standalone ngspice run of that deck at three steps.
     - ``test_timestep_too_small_runs_again_with_a_nudged_step``; the nine-cell build
   * - 20
     - A ``three_state_disable`` group with ``cell_rise`` and ``cell_fall`` only makes OpenSTA warn
       ``missing rise_transition`` (warning 1210), and ``worstarc read`` fails on it.
     - medium
     - The disable arc's transition tables are written. They first held the slew of ``Z`` under
       the pull resistor, which row 58 replaces with the driver's own turn-off.
     - ``test_turn_off_time_against_hand_calculation``; ``worstarc read``
   * - 21
     - OpenSTA 3.1 writes the ``TE_B`` arcs of ebufn_2 as a two-value ``IOPATH`` and does not read
       it back onto its Z transitions, so the SDF run of a path through ebufn_2 left
       ``u4/TE_B -> u4/Z`` without SDF and the path check failed.
     - medium
     - The path check reads the list of delays without SDF and lets through only arcs from a pin
       in a three-state condition to that output, naming them in ``stages.md``. Every other delay
       must still come from the SDF.
     - ``test_only_three_state_arcs_may_lack_sdf``; the ``named`` path case
   * - 22
     - With a slow ``TE_B`` edge the ebufn_2 driver turns on before ``TE_B`` reaches 50 %, so the
       enable rise delay at slew 2.5074 ns climbs from -189 ps to +105 ps between index 6.7 fF and
       18.2 fF at typ. Two rounds of midpoints leave 29 ps (235 %) at typ and 35 ps (17.4 %) at
       slow between points.
     - medium
     - None in the grid rule. A third round (row 29) still leaves 9.3 ps (181.9 %) at typ and
       14.1 ps (12.5 %) at slow. The enable arc is left out of both libraries and stands in
       ``signoff/pending`` with its error.
     - ``make pending`` (the omitted arcs must be listed)
   * - 23
     - One ngspice session keeps the plot of every transient it ran, and each new transient gets
       slower as they pile up. The first nine-cell build (clean clone of 437e7cd) ran a221oi at
       306 ms a transient over 7,329 transients at slow and took 5,996 CPU seconds in all (180.9
       ms a transient), against the architecture's 36 CPU minutes and 0.06 s.
     - high
     - ``destroy all`` after each waveform is written. The same 7,329 a221oi transients at slow
       then took 452.9 CPU seconds (61.8 ms a transient). In a 1,500-transient session the last
       250 ran at 139 ms with the plots kept and 78 ms with them freed.
     - ``test_each_plot_is_freed_after_its_waveform_is_written``; the build figures in
       ``doc/results.md``
   * - 24
     - The branch current of the load capacitor's 0 V source rings from step to step under the
       trapezoidal rule. At inv_1 rising into 240 fF at slow it still reads 1.5 µA in alternate
       steps at 12 ns, long after the output has settled, and a vector whose samples landed on
       alternate steps held 1 % too little charge.
     - high
     - The current is ``index_2`` times dV/dt of the output, from a cubic spline through the
       run's points, for every output. At xor2 ``A`` falling at 57.6 ps and 180 fF the spline's
       rebuilt voltage is 0.19 % of VDD off at full resolution where a three-point difference is
       0.64 % off.
     - ``test_inv_1_vector_rebuilds_its_waveform``; ``worstarc check ccs`` in CI
   * - 25
     - A point whose neighbour estimate was far off ran with a coarse ``tmax``: 5 to 10 % of a
       cell's points had fewer than 20 steps over the output edge, and the run of mux2 ``A0``
       falling at 18.6 ps and 23.4 fF had 10 steps in its whole current window. Its current,
       integrated at full resolution, missed the voltage by 2.7 % of VDD, so no sampling could
       meet 0.5 %. Splitting at the plain midpoint also never lands on the simulated times where
       such a current bends.
     - high
     - A point whose largest step within one slew of its crossing exceeds twice 1/40 of its own
       edge is run again at that ``tmax``. A retry after a short window keeps its ``tmax``. The
       split point moves to the nearest simulated time inside the interval. The reruns cost about
       8 % more transients (a221oi at typ went from 7,722 in the build of 3bf4e10 to 8,358 in a
       one-off ``worstarc build`` of that cell into an empty folder).
     - the build figures in ``doc/results.md``; ``worstarc check ccs`` in CI
   * - 26
     - A vector that ends where the current falls below 2 % of its peak leaves a slow tail out.
       At a221oi ``A1`` falling into 1 fF the output is still 1.8 % of VDD from the rail there,
       and the charge is 1.8 % short of ``index_2`` times the swing.
     - high
     - The vector ends where the current has fallen below 2 % of its peak for good and the output
       is within 0.2 % of VDD of the other rail, whichever comes later. A run that ends before
       that is run again with a longer window.
     - ``test_a_run_that_ends_before_the_vector_asks_for_a_longer_one``; ``worstarc check ccs``
   * - 27
     - At xor2 ``B`` rising into 23.4 fF at 18.6 ps the output rises 28.7 mV, falls back to 20 mV
       without reaching its rail, and then makes its edge. The start rule keeps the first rise,
       and setting the negative current of the fall-back to zero leaves the rebuilt voltage 2.1 %
       of VDD high.
     - high
     - The current before the last turn ahead of half the swing is replaced by its positive part,
       scaled to the charge that the load holds at the turn. The vector of that point then meets
       both bounds with 10 samples (0.44 % of VDD, +0.82 % charge).
     - ``test_a_turn_back_before_the_edge_is_netted``; ``test_netting_keeps_the_charge_at_the_turn``
   * - 28
     - 123 written vectors held a current of the wrong sign of up to 0.8 % of their peak, mostly at
       1 fF, where the output dips between two humps after its edge (a21oi ``B1`` rising at 174
       ps: -0.13 µA against a 16.6 µA peak).
     - medium
     - Such a sample is set to zero before the bounds are judged, so what is written meets them.
     - ``worstarc check ccs`` (sign of every vector) in CI
   * - 29
     - Receiver capacitance 2 has a ridge where the output switches inside the second half of the
       input edge. On the delay and slew grids, the off-grid check found mux2 ``A1`` and a21oi
       ``B1`` just past the bound (1.02 of it), and midpoint probes found 6 to 9 % between 1 and
       6.6 fF at 97 to 485 ps on inv_1, nand2, nor2, a21oi and a221oi.
     - high
     - Refinement also judges both receiver segments, at their whole bound (5 % or 0.2 fF) in
       every round, and runs three rounds instead of the architecture's two. At half the bound
       and two rounds a one-off build on the cache of the delay and slew grids ran 11,644 more
       transients and still missed; at the whole bound the two rounds cost 1,942 and the third
       1,786 (one-off builds on the same cache). An arc whose receiver
       still misses loses only its receiver tables and stands in ``signoff/pending`` as
       ``ARC(receiver)``.
     - ``test_receiver_capacitance_is_judged_at_its_whole_bound``;
       ``test_a_receiver_miss_after_the_last_round_is_reported_as_one``; ``worstarc check receiver``
       in CI
   * - 30
     - The pin-level receiver tables on the template slews alone missed by up to 1.40 of the bound
       (a221oi ``B2`` rising, capacitance 2 at 64 ps: 3.56 fF against 3.84 fF).
     - medium
     - The pin's slew axis gains midpoints where either segment misses half its bound, in three
       rounds at most, and each distinct axis gets its own template.
     - ``test_pin_receiver_takes_the_largest_state_on_each_segment``; ``worstarc check receiver``
   * - 31
     - A current vector on a disable arc would hold the current of the testbench's 10 kΩ pull
       after the driver lets go, not the cell's, and its charge need not reach ``index_2`` times
       the swing.
     - medium
     - Disable groups carry receiver tables but no output current.
     - ``worstarc check ccs`` fails a disable group that holds a vector
   * - 32
     - With rows 25 and 29 the full build exceeds the architecture's budgets: 37.1 CPU minutes in
       ngspice against 36, and the a221oi job at typ 10.8 minutes against 8; the mean of 56.8 ms
       a transient stays inside 0.06 s (clean clone of f89bbd6, ``doc/results.md``; a run of
       f917c5b on a busier machine took 43.7 CPU minutes for the same transients).
     - medium
     - None. The reruns are what makes the current data meet its bounds, and the third round what
       makes the receiver tables meet theirs. CI stays within its 60 minutes on 2 cores (about
       37 minutes, estimated from the 8-core run). The
       probes at every point of the other axis, about 60 % of a221oi's transients, are the
       saving to look at next.
     - the build figures in ``doc/results.md``
   * - 33
     - Three rounds of midpoints left the ebufn_2 enable arc out of both libraries. With a slow
       ``TE_B`` edge the driver turns on before ``TE_B`` reaches 50 % and the delay climbs steeply
       with load: at typ, slew 1.8852 ns and index 9.586 fF, the table gave -14.4 ps where ngspice
       gave -5.1 ps, and at slow 98.6 against 112.6 ps at 2.5074 ns and 9.532 fF.
     - high
     - Rounds go on until every interval passes, with at most 25 points on an axis (a limit by
       count). An axis that would pass 25, or an interval too narrow to split at six digits, ends
       the rounds, and what missed in the last round is judged at the whole bound. The enable arc
       is now written at both corners: its rise grid is 14 x 17 at typ and 13 x 13 at slow.
     - ``test_a_bend_that_needs_a_fourth_round``; ``test_count_limit_just_reached``;
       ``test_count_limit_just_passed``; ``test_full_bound_at_the_count_limit``; the build and
       ``worstarc check ccs`` in ``.ci/run``
   * - 34
     - An interval that passed in one round was never probed at the points that a later round
       added to the other axis, so the final grid was not judged everywhere (found by reasoning,
       named in earlier closing notes).
     - high
     - Each interval is judged at every point of the other axis, and judged again at each point
       that a later round adds there; an interval and point that passed are not judged twice.
     - ``test_a_miss_that_shows_only_at_a_later_point_of_the_other_axis``
   * - 35
     - Refinement judged receiver capacitance at its whole bound, which leaves no margin for points
       between the probed midpoints. A draw of the receiver check with seed 20261223 found slow
       xor2 ``B->X when !A``, ``B`` rising, capacitance 2 at slew 0.494989 ns and load
       0.0193868 pF at 1.02 of the bound (table 6.8726 fF, ngspice 7.2435 fF).
     - medium
     - With every interval judged everywhere (row 34) the same draw found 0.96 of the bound at
       worst, and refinement now judges receiver capacitance at 0.9 of its bound. The xor2 point
       reads 7.2064 fF from the new table against 7.2436 fF from a fresh ngspice run (0.10 of
       the bound).
     - ``test_receiver_ridge_against_its_margin``; ``test_receiver_floor_against_its_margin``;
       ``worstarc check receiver`` in CI and the draw with another seed in ``doc/results.md``
   * - 36
     - The expected edge of a new point was one neighbour scaled by the load ratio, which
       overstates the edge of a point between two loads; its ``tmax`` was then too coarse and
       2,900 points of the nine-cell build ran twice.
     - medium
     - The expected delay and slew are interpolated between the nearest simulated points of the
       same slew or load, or carried on from the two below and never taken as faster than the
       nearer. Reruns fell to 547. Every table kept its grid, and its values moved by at most
       0.75 % (typ 0.70 %, slow 0.75 %, the ebufn_2 three-state arcs), the difference between two
       runs that both meet the step rule (one-off builds at the whole receiver bound).
     - ``test_estimate_between_two_loads_is_interpolated``;
       ``test_estimate_beyond_two_loads_is_no_faster_than_the_nearer``
   * - 37
     - With the new estimates, ngspice 45 wrote 22 rejected time points after the last accepted
       one at a21oi ``B1`` falling, 952 ps and 39 fF (``tmax`` 13.945 ps): time went back from
       3.269 ns to 3.040 ns, and the spline of the current vector raised a bare ``ValueError``
       that stopped the build.
     - high
     - A waveform whose time goes back is refused with the point's name, also when it
       comes from the cache, and the point runs again with ``tmax`` times 0.97.
     - ``test_a_waveform_whose_time_goes_back_is_refused``;
       ``test_a_point_whose_time_goes_back_runs_again_with_a_nudged_tmax``
   * - 38
     - The enable arc, once written, held a vector whose voltage rebuilt into ``index_2`` met
       0.5 % of VDD but gave a delay 2.5 ps from its table (typ, slew 2.5074 ns, 13.88 fF:
       22.9 against 20.4 ps), 1.26 of the read-back's bound. On a slow edge 0.5 % of VDD is
       several picoseconds.
     - high
     - The sampler also holds the rebuilt delay and slew within 4.5 % or 1.8 ps of the measured
       ones, 0.9 of the read-back's bound. At 2.5 % or 1 ps the doubled-length a21oi of the
       fault needed more than 40 samples (1.78 of that bound at 2.5074 ns and 1 fF), which stops
       a build.
     - ``test_edge_error_just_inside_and_past_the_bound``;
       ``test_a_slow_edge_meets_its_delay_and_slew_with_a_target``; ``worstarc check ccs``
   * - 39
     - Each fault that builds ran ``make lib`` on one worker: 266 to 306 s to measure the cached
       waveforms of every cell at both corners again for a patch of the writer, and 644 s for the
       a21oi fault, so the faults took 1,006 s of a 55 min CI run on 2 cores.
     - medium
     - Each job stores its result under a hash of the measuring sources, the deck, the kit
       library and the models. ``worstarc build --merge`` characterises only the patched cell at
       one corner and takes the rest from the store, refusing a stored result whose hash
       differs. The faults took 165 s in the two-core run of ``doc/results.md``.
     - ``tests/test_store.py``; the faults' time in ``doc/results.md``
   * - 40
     - The issue's budget of 35,500 transients for the nine cells at both corners is not met:
       refinement as rows 33 to 35 give it takes 45,279 (one-off count on the final code).
     - medium
     - None found that keeps the grid judged everywhere. Every transient is a grid point (15,993),
       a probe of an interval of the final grid at a point of the other axis, with a few pin-level
       receiver midpoints (28,731 together), or a run again (547, cut from 2,900 by row 36); a
       probe that misses becomes a grid point. The old
       final pass at the whole bound, which could not change a grid, is gone. CI took 29 min 36 s
       on 2 cores (``doc/results.md``).
     - the counts in ``doc/results.md``
   * - 41
     - A current vector that missed its bounds at 40 samples stopped the whole build, so one point
       left every cell at both corners without a library: sg13g2_xnor2_1 ``B->Y`` falling at
       ``A``, slew 18.6 ps and 6.6 fF, left the rebuilt voltage 6.10 % of VDD from ngspice at
       slow and 5.34 % at typ (found on the code of 3c9285c).
     - high
     - Such a point leaves out every current vector of its arc, in all its timing groups and at
       both edges; the arc keeps its NLDM and receiver tables, the build goes on and keeps the
       misses in ``build.json`` as ``vectors_omitted``. ``make check`` fails unless the arc stands
       in ``signoff/pending`` as ``own:ccs:CELL/CORNER/ARC``; such a row names one arc and fails
       when the build wrote that arc's vectors, so it never covers the read-back, and
       ``worstarc check ccs`` accepts a group without vectors only for a listed arc.
     - ``test_a_vector_that_needs_more_than_forty_samples_leaves_out_one_arc``;
       ``test_left_out_vectors_must_be_listed_by_arc``;
       ``test_a_vector_row_that_the_build_does_not_leave_out_fails``;
       ``test_read_back_passes_a_group_without_vectors_only_when_the_build_left_them_out``
   * - 42
     - The xnor2 point of row 41 falls 6.5 % of VDD during the input ramp, climbs back to 0.9 %
       of VDD below the rail and only then makes its edge (delay 148.7 ps, slew 100.2 ps at slow).
       The vector nets the current before that turn (as for xor2 ``B`` rising), so its rebuilt
       voltage cannot follow the excursion, which lies above the 5 % floor of the judged band.
     - high
     - The rebuilt voltage is judged from the last early turn on; the bounds (0.5 % of VDD, 1 %
       of charge, delay and slew within 4.5 % or 1.8 ps) and the 40-sample limit stay. The point
       now takes 22 samples at slow and 18 at typ, and no arc of the eleven cells loses its
       vectors. A CCS reader does not see such an early excursion.
     - ``test_a_dip_past_five_percent_before_the_edge_is_judged_from_its_turn`` (a made-up
       waveform of that shape); ``test_early_turn_is_the_last_backward_sample_before_half``; the
       build of ``doc/results.md``
   * - 43
     - The kit writes einvn_2's three-state arcs as ``three_state_enable_rise`` and
       ``three_state_disable_rise`` groups with only the ``Z`` rise tables. The comparison keyed
       arcs by timing type, so it reported both kit groups as misses and the discovered enable
       and disable arcs as extras.
     - medium
     - A group of a one-edge type is read as that edge of the enable or disable arc: the arc must
       drive the edge with the group's sense, or it is a miss; an edge that the kit has no group
       for is an extra (einvn_2's fall edges, in ``doc/discovery.md``).
     - ``test_a_one_edge_kit_group_is_one_edge_of_the_arc`` (each of the four types);
       ``test_a_one_edge_kit_group_of_the_wrong_sense_is_a_miss``;
       ``test_a_kit_edge_that_the_arc_never_drives_is_a_miss``
   * - 44
     - einvn_2's ``A->Z`` receiver tables missed capacitance 2 by 7.4 to 7.8 % at slews of 0.0966
       to 0.174 ns and about 9 fF on the code of 3c9285c, and its enable arc was left out as
       ebufn_2's was.
     - medium
     - None needed here: with rows 33 to 35 the grids grow until every interval passes at every
       point of the other axis, and einvn_2 builds at both corners with every arc, its vectors and
       its receiver tables (grids up to 15 x 16 at typ and 14 x 17 at slow).
     - the build of ``doc/results.md`` (nothing left out); ``worstarc check receiver``
   * - 45
     - ``signoff``'s ``arcs`` fails einvn_2's ``A->Z`` and enable items as it fails ebufn_2's: it
       places the whole ``index_2`` of ``Z`` as an outside capacitor (at typ, ``A->Z`` rise at
       18.6 ps and 12.45 fF: table 42.93 ps, ngspice 60.39 ps; the table read at 12.45 fF plus the
       5.724 fF of ``Z`` gives 60.36 ps).
     - medium
     - The items stand under their own ``tool:`` row with what was seen; the design keeps the
       kit's and OpenSTA's index. Three items read from the table at the index plus the ``Z``
       capacitance (one-off scripts, not committed) and the named path through ebufn_2, which
       shares the placement, stand in. The path ``three_state`` written for einvn_2 is a listed
       miss (row 46).
     - the row in ``signoff/pending``; ``python -m worstarc.checks.paths`` (``named``)
   * - 46
     - The path ``three_state`` (xnor2_1 with ``B`` high, einvn_2 on a short net into inv_1),
       written as the stand-in of row 45, misses the path bound: with ``dmp_ceff_two_pole`` the
       rising input reads +20.6 % at typ and +15.7 % at slow. OpenSTA keeps one slew a pin, the
       largest over every arc into it. At ``u1/Y`` that is xnor2's default arc for ``A`` falling
       (the ``!B`` state, 0.307 ns against 0.159 ns in ngspice), with the kit library too. At
       ``u2/Z`` it is einvn_2's disable arc ``TE_B ^ -> Z 1Z`` (0.1516 ns, measured against the
       testbench's pull resistor) while ``TE_B`` is held low; the ``A`` arc gives 0.0743 ns. The
       kit writes no disable arc that ends on a fall of ``Z``. The named path carries the same
       disable slews of ebufn_2 and may owe part of its +8.4 % to them; that was not measured.
     - high
     - The slew at ``u2/Z`` is mended by rows 57 and 58. The case stays in as a listed miss
       (``listed_miss`` in the path case) for ``u1/Y``, and now reads +12.4 % at typ and +13.9 %
       at slow: it runs in ``make paths`` and is printed, and it fails the check once it passes,
       so that the listing comes out with the mend. Setting ``sta_cond_default_arcs_enabled`` to
       0 changed no figure. With the pin capacitance of row 88 the case reads +8.7 % at typ and
       +9.6 % at slow (+9.1 % and +9.8 % with ``ccs_ceff``), inside the bound, so its listing
       came out; the slew at ``u1/Y`` is still the default arc's, and the margin is small.
     - ``python -m worstarc.checks.paths`` (``three_state``, listed until row 88); ``test_a_listed_miss_is_noted_and_an_unlisted_one_fails``;
       ``test_a_listed_miss_that_passes_fails``
   * - 47
     - Issue 15's budget of 42,000 transients for the eleven cells at both corners is not met.
       The nine cells take 45,277 as before and xnor2_1 and einvn_2 add 8,736 (einvn_2 2,539 at
       typ and 2,331 at slow, xnor2_1 2,062 and 1,804). The disable turn-off of row 58 adds 370
       more (54,383).
     - medium
     - None found that keeps every interval judged at every point of the other axis (row 40).
       The two-core CI time is in ``doc/results.md``.
     - the counts in ``doc/results.md``
   * - 48
     - Finding 14 of the third round: a solver that stops once every node is within 0.1 % of VDD
       of its final rail runs to the step cap on inv_1 into ``ladder_1mm``, because a current
       vector holds its charge only to 1 % and the net rests about 2 mV below VDD. A PWL current
       and a current step settle at no rail at all.
     - high
     - A run stops once it has passed every source's last breakpoint and no node has moved more
       than 0.1 % of VDD over the last 5 % of the elapsed time. 200,000 steps is the only cap, and
       a run that reaches it fails with the case's name and the node that still moves. The hand
       checks give their own step.
     - ``tests/test_solver.py::test_settled_run_stops_before_the_cap`` (a pulse 0.9 % short of the
       charge that moves the node by VDD);
       ``test_still_moving_node_reaches_the_step_cap``; ``worstarc check solver`` (every net case
       stops, the steps are in ``build/reports/solver.md``)
   * - 49
     - Finding 15 of the third round: the driver equation ``v_d = x_d + y_d · i / 2`` weighs the
       new current by a half, so each step delivers 75 % of the charge and every CCS playback runs
       about a third slow. A linear check that feeds its current as a known right-hand side cannot
       see it.
     - high
     - The new current enters with weight 1, and every source, the linear check's PWL current
       included, goes through the one driver path that Newton's method solves.
     - ``tests/test_solver.py::test_constant_current_into_one_capacitor`` (against ``I t / C``);
       ``worstarc check solver`` (every ngspice sample at every node of the six nets within 1 % of
       VDD, at both corners). A one-off probe on a copy with the half weight put back (not
       committed) failed both: every solver case missed by 25 to 41 % of VDD
   * - 50
     - Found while writing the solver's tests: the stop rule's window is 5 % of the elapsed time,
       so it is short early in a run. A PWL current that still flows after its last breakpoint
       (1 µA after 1 ps into 1 fF) stops the run at 1.28 ps, where the node moves only 0.06 mV in
       the window while it climbs at 1 V/ns.
     - low
     - Not mended. Every source of the playback ends at zero current (the CCS driver after the
       vector's last sample, the linear check's PWL at 90 ps), and a longer window would hold the
       RC hand check, which settles at ``I R`` under a held current, to its cap. The case is kept
       as a listed miss.
     - ``tests/test_solver.py::test_current_held_after_the_last_breakpoint_keeps_running``
       (``xfail``, strict, so it fails once it passes)
   * - 51
     - Found in a review run of e43ba12: the comparison read a kit ``when`` literally, so a cube
       that the kit writes in a shorter form read as a miss. ``worstarc discover --cell`` on kit
       cells outside the eleven gave 16 misses over a21o_1 and a22oi_1 at both corners, all of this
       kind: the kit's cube leaves out a side input that the sensitisation forces, or holds one
       that it leaves free.
     - medium
     - A kit ``when`` is evaluated at each of the arc's sensitising side states. It matches a
       discovery cube when it covers exactly that cube's states, and its sense is then compared.
       One that covers states of two cubes, part of a cube or no sensitising state stays a miss with
       that reason, and an unreadable ``when`` fails with the kit file and line. The eleven cells
       show 0 misses, as before, and ``doc/discovery.md`` changed only in its description of the
       rule.
     - ``tests/test_kitlib.py`` (made-up functions: a cube that drops a forced input, one that adds
       a state which does not sensitise the arc, the literal match, one that spans two cubes, one
       that covers part of a cube, one that covers no sensitising state, a wrong sense, a garbled
       ``when``); ``make discover``. A probe of 24 kit cells outside the eleven (not a test) went
       from 16 misses to 0
   * - 52
     - Found in a review run of e43ba12: after ``make lib``, ``.venv/bin/worstarc check solver`` run
       from the project root fails with ``.../site-packages/tests/cases/nets: no net case``, since
       the case folders, the Tcl scripts and the Yosys script were found beside the installed
       package, which holds none of them. Only the Makefile's ``PYTHONPATH`` hid it.
     - medium
     - Project files are found from the current folder, which must be the project root
       (``worstarc/kit/project.py``), and a command run anywhere else stops with an error that names
       the folder it looked in. The README says how to call the commands.
     - ``tests/test_project.py`` (the installed console script without ``PYTHONPATH``, from the
       project root and from a folder without ``tests/cases``; the read, map, solver and path
       checks from a folder without project files)
   * - 53
     - Found in a review run of e43ba12: a path of nand2_1, 1.5 mm of minimum-width Metal1 in 30
       segments, mux2_1 ``S``, 1 mm of Metal2, nor2_1 and inv_1, at 0.3 ns and 3 fF, stopped
       ngspice at both corners with ``Timestep too small`` on ``vvss#branch`` (8.408 ns at typ, a
       breakpoint of the falling input ramp). Characterisation runs such a point again at
       ``tmax`` times 0.97, the path check did not, so it could not run on this path.
     - medium
     - The rule is one function (``nudged_step`` in ``worstarc/kit/ngspice.py``) that characterisation
       and the path check both call. A path deck that ngspice stops on its step control runs again
       at ``tmax`` times 0.97, at most six times, and the stopped run's log is kept as
       ``ngspice.N.log``. The path joins the cases as ``metal1_select`` with the net
       ``metal1_1500um``.
     - ``tests/test_paths.py::test_step_control_stop_runs_again_at_a_smaller_tmax`` (one stop and
       six), ``test_step_control_stop_past_the_retries_fails``,
       ``test_other_ngspice_stop_is_not_run_again``, ``test_nudged_step``; the path
       ``metal1_select`` in ``python -m worstarc.checks.paths``
   * - 54
     - Found in a read of e43ba12: a solver step in which several receivers cross is split at the
       first crossing, and a receiver whose node is already at or past its threshold there is
       never switched, because the crossing test is strict. On ``fanout_200um`` with a receiver
       at each of its three far ends (2.2 fF to 2.9 fF at 0.6 V), only the first switched and the
       far end's 20 to 80 % time read 4.3 % fast. Two receivers on one node lost one the same
       way. A node that lands exactly on a threshold at the end of a step raised
       ``ZeroDivisionError``.
     - medium
     - At each split point every receiver that crossed in the step at the same share, or whose
       node has reached its threshold there, switches. A crossing at the end of a step leaves no
       remainder to advance.
     - ``tests/test_solver.py::test_receivers_that_cross_in_one_step_all_switch`` (2.2 to 2.9 fF
       and 2 to 4 fF, against a reference that starts again at each crossing with the second
       capacitance in the matrix), ``test_two_receivers_on_one_node_both_switch`` (both edges,
       against the closed form of an RC node), ``test_threshold_reached_exactly_at_the_end_of_a_step``.
       All five failed on e43ba12's solver.
   * - 55
     - Found in a read of e43ba12: the pin-level receiver rounds raised at 25 slews, which stopped
       the cell job and wrote no library, where an arc grid at the same limit is judged at the
       whole bound and loses only its receiver tables.
     - medium
     - At the limit the last misses of the pin-level group are judged at the whole bound (5 % or
       0.2 fF). A pin that still misses loses its ``receiver_capacitance`` group, stands in
       ``build.json`` as ``PIN(receiver)`` with its measured error and must be listed in
       ``signoff/pending`` as ``own:arc:CELL/CORNER/PIN(receiver)``. No pin of the eleven cells
       reaches the limit.
     - ``tests/test_characterise.py`` (a made-up inv_1 pin whose capacitance 2 steps at 0.3 ns:
       3 to 4 fF is left out at 12.5 %, 0.38 fF kept, 0.42 fF left out at 6.1 %; the written
       Liberty without the group); ``tests/test_pending.py`` (the left-out pin must be listed)
   * - 56
     - Found in a read of e43ba12: a three-state arc with two cubes at one level and one at the
       other counts as conditional, but the lone cube has no states on the other edge's grid, and
       ``slowest()`` called ``max()`` on an empty list, a ``ValueError`` that the build did not
       catch.
     - low
     - A ``when`` group gets the tables of the edges that its cube drives, so the lone cube's group
       has one edge. OpenSTA reads the written library without a warning.
     - ``tests/test_characterise.py`` (a made-up three-state cell of that shape builds, each
       ``when`` group has the one edge of its level, and OpenSTA reads it)
   * - 57
     - Found in a review run of e43ba12: OpenSTA 3.1.0 merges into a pin's slew the slews of arcs
       whose source pin case analysis holds constant. On the ``three_state`` netlist with
       ``set_load`` only, ``u2/Z`` got 0.1043 ns rising and 0.1085 ns falling from einvn_2's
       disable arcs while ``TE_B`` was held low, where the ``A`` arcs give 0.0332 ns and
       0.0296 ns. OpenSTA's later change "dcalc: no slew merge for constant disabled arcs" stops
       this, so it is a fault of the installed tool.
     - high
     - The path check's Tcl disables, with ``set_disable_timing``, every input pin that case
       analysis makes constant. ``u1/Y`` of the same path keeps its slew, which comes from
       xnor2's default arc and not from ``B`` (row 46). ``named`` went from +6.7 % and +8.4 % to
       -0.8 % and +3.3 % at typ, because ebufn_2's ``TE_B`` is held there too.
     - ``tests/test_paths.py::test_arcs_from_constant_pins_set_no_slew`` (nand2's ``A``
       transitions, from a pin held high, made 9 ns leave every delay of ``fanout`` unchanged; it
       fails without the Tcl lines); ``python -m worstarc.checks.paths``
   * - 58
     - Found in a review of e43ba12: the disable arc's transition held the RC edge of the
       testbench's 10 kΩ pull, which no design has. On a bus, where one driver turns off as the
       other turns on, OpenSTA merges it into the net's slew: the new path ``bus`` (two einvn_2
       on one net, handed over by each edge of ``en``) read +33.0 % and +29.5 % at typ and
       +22.5 % and +12.7 % at slow with it.
     - high
     - The transition tables hold the driver's own turn-off: twice the time in which its current
       into ``Z`` falls from 80 to 50 % of its value when on, at the cell's third load for every
       load of a slew. Leaving the tables out gave the bus -0.9 % and -7.2 % at slow but makes
       OpenSTA warn (1210) and give the arc a zero slew. The bus now reads +0.3 % and -0.9 % at
       typ and -0.9 % and -7.5 % at slow. The disable delay keeps its definition, and its run
       ends once ``Z`` has moved 10 % of the swing and the driver's current is below 20 %.
     - ``tests/test_three_state.py::test_turn_off_time_against_hand_calculation`` (both edges,
       two fall times), ``test_driver_current_must_fall_below_the_lower_threshold``,
       ``test_driver_current_of_the_wrong_sign_fails``,
       ``test_disable_point_against_a_second_pull_and_the_rc_discharge`` (the turn-off at 10 and
       20 kΩ within a factor of 3/2, where the RC edge would double); the path ``bus`` in
       ``python -m worstarc.checks.paths``
   * - 59
     - Finding 16 of the third round: a default group's vector at each grid point is the slowest
       state's, so between points where that state changes, playback mixes two states. In the
       first lumped playback (the libraries of 97f1223) six arcs of xor2 and xnor2 missed, by up
       to 5.56 times the bound (xor2 ``B->X`` falling at typ, 0.0424 ns and 27.0 fF: CCS 191.2 ps
       and 154.2 ps, NLDM 160.2 ps and 120.7 ps, the states 156.8 ps at most and 96.0 to 170.8 ps),
       and 31befd9 listed them.
     - high
     - A default case runs every side state in ngspice. Its delay is held to the slowest state
       and its slew to the range of the states, and CCS is held to the NLDM lookup as for every
       group. The driver keeps to the trajectories of the case's own load (rows 62 and 63), and
       every default case passes.
     - ``tests/test_playback.py`` (a default case between points where the slowest state
       changes); ``worstarc playback``
   * - 60
     - Finding 19 (the probe of the CCS driver): a current interpolated in voltage between
       trajectories at the same time, and blended between slews by current, reads a lumped
       30 fF inv_1 load 3.3 % and 4.7 % slow in slew.
     - high
     - The driver takes the current of the equivalent load through (time, voltage), from crossing
       times and slopes interpolated in load and blended in slew, each trajectory integrated
       exactly over each linear piece of its vector.
     - ``tests/test_driver.py`` (between loads in both orders, past the lightest and heaviest
       load, the rail, slews off the grid in both axes and in the last interval);
       ``tests/test_playback_grid.py``; ``worstarc playback``
   * - 61
     - Finding 21 of the fourth round: the earlier playback issues allowed a wider bound for a
       class of arcs.
     - high
     - The bound is 5 % or 2 ps, the larger, for every arc and every point. A written arc that
       misses fails the ``playback`` gate; the fix is to leave its vectors out and list it.
     - ``worstarc playback`` in ``make check``; ``tests/test_playback.py`` (a case just inside and
       just past the bound)
   * - 62
     - Found while building the driver: the start of an edge, before the node has moved 0.2 % of
       VDD, blended the two slews' currents at the same time, so the node left its rail with the
       faster slew. ebufn_2 ``A->Z`` falling at slow (0.0555 ns, 19.9 fF) read 149.4 ps against
       ngspice's 159.4 ps (1.25 of the bound).
     - medium
     - The start is one trajectory blended in time, as the level tables are, between the two
       slews and between the two grid loads around the case's load: each trajectory's time is
       mapped linearly between its first sample and its crossing of the rail band. The same case
       reads 161.2 ps. Made-up vectors whose start moves 1 ps a femtofarad read up to 9.5 % late
       with the start interpolated in voltage between two loads, and within 0.34 % now.
     - ``tests/test_driver.py::test_start_that_moves_with_load_keeps_to_linear_crossing``; the
       case ``slow_1p08V_125C/sg13g2_ebufn_2/A->Z/fall/2`` of ``worstarc playback``
   * - 63
     - Found while building the driver: in a default group the crossing times at one level are not
       ordered by load, because a state that starts earlier holds the heavier loads (xor2 ``B``
       falling output at typ: 21 ps at 39 fF against 70 ps at 23.4 fF). Forcing them into order
       held the node at its rail until the light loads started, and xor2 ``B->X`` falling at
       0.0737 ns and 59.4 fF read 337 ps against 301 ps. Taking the bracket nearest the case's load
       still let the node wander onto a light load of the other state (xor2 ``A->X`` falling at
       2.18 ns and 8.46 fF, CCS slew 262 ps against NLDM 316 ps).
     - high
     - Where the times are out of order, the node keeps to the ordered run of grid loads around the
       case's load, which come from one state; where that pair itself is out of order, the
       bracket whose equivalent load lies nearest the case's load is taken. The start is blended
       from the two loads around the case's load only. Every xor2 and xnor2 case passes.
     - The xor2 and xnor2 default cases of ``worstarc playback``
   * - 64
     - Found while building the driver: the current jumps where the driver hands over from the
       start to the level tables and where it changes bracket, so the node's step equation has no
       root there, and the solver stopped with ``did not converge`` on 8 cases of ebufn_2, mux2 and
       xor2 in the first runs at typ.
     - medium
     - The hand-over is blended across the rail band. A Newton bracket that closes to 1 µV on a
       jump is taken, and the node is held there by the current between the two sides that
       balances the step. After 8 Newton steps a closed bracket is halved. A step whose bracket
       never closes still fails with the case and the time.
     - ``tests/test_solver.py::test_current_that_jumps_holds_the_node_at_the_jump``,
       ``test_newton_failure_names_the_case_and_time``
   * - 65
     - Found while building the driver: past the heaviest trajectory the driver extrapolated from
       the last pair of loads, whose times can be out of order at the lowest level, so the
       equivalent load came out negative and the current zero. xor2 ``B->X`` when ``!A`` rising at
       0.589 ns never left 2.5 mV. Vectors of the wrong sign, such as rise vectors on a fall,
       kept their last current after their end and ran to the solver's step cap.
     - medium
     - The extrapolation is taken from the end trajectory with the pair's time span in magnitude.
       A driver whose vectors never move the node gives no current after their last sample, so a
       playback that never crosses ends and reports its voltage difference.
     - ``tests/test_playback_grid.py`` (rise vectors on a fall); the case
       ``typ_1p20V_25C/sg13g2_xor2_1/B->X@!A/rise/3``
   * - 66
     - Finding 20 (the probe of the CCS driver): buf_8 rising at 135 ps read the driver pin's slew
       6.9 % and 9.8 % slow into 1 mm and 2 mm ladders and 21 % slow with 400 fF beyond 2 mm,
       because the vectors hold the load current only and the cell's own output capacitance
       shares the device current at the lumped load's rate. Without it, the playback of this
       project reads 6.3 %, 9.2 % and 20.7 % (one-off run of the three cases of
       ``tests/cases/playback_probes.toml`` with the capacitance held at zero).
     - high
     - On an RC net the driver places the cell's output capacitance at the driver node and takes
       the vectors as device currents into the load plus it. The capacitance is found from the
       group's vectors at the fastest slew, where the device current at one output voltage is the
       same for every load (16 fF for buf_8 rising at typ). The same cases read +0.8 %, +0.4 % and
       +1.4 % in slew at the driver pin, and every far end within 0.9 %. The bound is not widened.
     - ``tests/test_playback_rc.py::test_output_capacitance_against_its_hand_value``,
       ``test_output_capacitance_share_on_a_vector``; the buf_8 cases of
       ``tests/cases/playback_probes.toml`` in ``worstarc playback``
   * - 67
     - Found with the draw of seed 20261223: the output capacitance applied on lumped loads too
       turned three more default groups of xor2 and xnor2 into misses against the NLDM lookup
       (xnor2 ``A->Y`` rising at typ, 0.270 ns and 8.78 fF, CCS slew 92.8 ps against 85.8 ps, 1.63
       of the bound), although on a lumped load it cancels in theory.
     - medium
     - A lumped load moves at the rate of the vectors' own load, so the vectors are played as
       written there and the output capacitance is used on RC nets only. The draw is back to its
       two misses on xor2 ``B->X`` at typ, which stand in ``signoff/pending``.
     - ``worstarc playback --cases`` on the draw of seed 20261223 (results page)
   * - 68
     - Found while adding the RC cases: the first rotation put mux2_1 on ``ladder_2mm_400ff``, whose
       586 fF lie beyond the cell's largest load of 300 fF. Playback extrapolated past the heaviest
       trajectory and read the delay 21 % slow, a case that no design may build.
     - medium
     - A cell takes only nets within its largest outside load. Three cells can drive
       ``ladder_2mm_400ff``, so that net stands under three, and every other net under four or
       more.
     - ``tests/test_playback_cases.py`` (the rotation); ``check_rc_cases`` in ``worstarc playback``
   * - 69
     - Found while adding the RC cases: with the driver node's near capacitance behind a wire, the
       current rises with the node voltage across the rail band faster than the step can follow,
       so the step equation loses its Newton slope. buf_8 falling at 1.62 ns into ``ladder_2mm`` at
       slow stopped with ``did not converge``. Starting the node from the two loads around its near
       capacitance instead read mux2_1 ``A0->X`` on ``metal1_1500um`` at slow 11 % slow, since those
       light loads come from another side state.
     - medium
     - The start keeps to the loads around the net's whole capacitance. Where Newton has no usable
       slope and the bracket is still open, the step away from the known side doubles each
       iteration until the bracket closes. Both cases pass.
     - ``tests/test_solver.py``; the two cases in ``worstarc playback``
   * - 70
     - Found while adding the RC cases: the testbench window was set by the driver pin, and a
       rerun at a finer ``tmax`` shortened it to the driver pin's edge, so the far end of
       ``ladder_2mm_400ff`` had not reached 98 % of its swing.
     - low
     - An RC testbench gives the characterisation's point a shortest stop time from the NLDM delay
       and slew at the net's capacitance and its wire time constant.
     - The ``ladder_2mm_400ff`` cases of ``worstarc playback``
   * - 71
     - Found while adding the output capacitance: the lumped playback of a three-state output took
       the outside capacitor alone as the case's load for the start and the bracket choice, and
       ebufn_2's enable rising at slow (0.856 ns, 9.98 fF) read 201.9 ps against 189.2 ps.
     - medium
     - The load that the node sees in all is the outside capacitance plus the pin's or the cell's
       own. The case reads 186.7 ps.
     - The case ``slow_1p08V_125C/sg13g2_ebufn_2/TE_B->Z(three_state_enable)/rise/4``
   * - 72
     - Finding 17 of the third round: the NLDM driver's resistance was fitted so that a ramp
       already at the table slew reproduces that slew, which only a zero resistance does, and
       the ``Z`` capacitance was missing from the reduced net.
     - medium
     - ``R_d`` is the table's slew-against-load slope over ln 4, the ramp's start and duration meet
       the table delay and slew on ``Ceff``, and the ``Z`` capacitance joins the near end of the
       pi model. OpenSTA's ``dmp_ceff_two_pole`` and ``ccs_ceff`` time the same cases on the same
       SPEF nets, and ``report_dcalc`` gives OpenSTA's ``Ceff`` beside ours.
     - ``tests/test_ceff.py`` (the one-section pi model against the closed form, the fitted ramp in
       the solver within 0.5 %, zero wire resistance giving the total capacitance, ``Ceff`` of
       ``ladder_2mm`` below the total, the iteration limit just reached and just passed),
       ``tests/test_sta_playback.py`` (OpenSTA's delay at its own ``Ceff`` against the table)
   * - 73
     - Found while adding the NLDM driver: ebufn_2 ``A->Z`` rising at typ into ``ladder_200um`` has
       a transition that bends upward with load, so the slope gave ``R_d`` = 2805 Ω, and a step
       behind it into ``Ceff`` = 27.1 fF was already slower than the table's slew; no ramp could
       meet it and the case stopped.
     - low
     - ``R_d`` is held below 0.95 of the resistance at which a step alone gives the table's time
       at that load. The figure is reported and not bounded.
     - The ebufn_2 RC cases of ``worstarc playback``
   * - 74
     - Issue of the path runs: ``ccs_ceff`` reads every path 0.4 to 1.9 points slower against
       ngspice than ``dmp_ceff_two_pole``, and 3 to 9 points on a path with 2 mm of wire after
       buf_8. On the RC cases its far-end slew is larger on 84 of 85 rows at typ (median 6.8
       points) with the same far-end delay, and buf_8 rising into ``ladder_2mm_400ff`` reads
       182.0 ps at the driver pin against ngspice's 121.1 ps.
     - medium
     - None in the library. CCS playback of the same vectors and receiver tables into the same
       nets lies within a median of 0.55 % of ngspice at the far ends, OpenSTA 3.1.0 reads no
       ``receiver_capacitance`` group, and without vectors ``ccs_ceff`` still gives the larger
       far-end slew, so the cause is OpenSTA's calculator. The results say so with the rows.
     - OpenSTA columns of ``worstarc playback`` (run of e02273e),
       ``tests/test_sta_playback.py::test_opensta_reads_no_receiver_tables_and_falls_back_without_vectors``
   * - 75
     - Found with the OpenSTA columns: under case analysis OpenSTA 3.1.0 times a ``when`` group's
       delay but merges into its pin the slew of the group without ``when`` beside it. xor2
       ``A->X`` with ``!B`` falling into ``fanout_200um`` at slow reads 481.5 ps of slew against
       the group's own 187.0 ps and ngspice's 179.6 ps.
     - medium
     - None in the library at first, which kept the default groups for tools that do not
       evaluate ``when``. ``sta_cond_default_arcs_enabled`` 0 is no way round it, because OpenSTA
       then drops the arcs of cells without ``when`` groups as well (a21oi_1 ``A1->Y`` read no
       arrival). The default group study later showed that the slew comes from every group of the
       arc, the other ``when`` groups too, and the library no longer writes the group without
       ``when`` (row 95). The rows stand in ``playback.csv`` and the results.
     - OpenSTA columns of ``worstarc playback`` (run of e02273e); the default group study
   * - 76
     - Found while adding the OpenSTA run: OpenSTA 3.1.0 crashes on ``report_dcalc`` under
       ``ccs_ceff`` on an RC net, and on ``get_property`` of a pin's arrival before a timing
       update.
     - low
     - ``report_dcalc`` runs under ``dmp_ceff_two_pole`` only, and ``find_timing_paths`` updates
       the timing before the pins are read. A crash fails the playback with the log's name.
     - ``tests/test_sta_playback.py::test_opensta_delay_at_its_own_ceff_is_the_table_value``
   * - 77
     - Finding 18 of the third round: the report drew its direct-run errors from ``signoff``'s
       ``arcs`` items, which for ``Z`` of ebufn_2 carry 20 to 30 % from ``signoff``'s placement of
       the whole index outside the cell and hold no disable entry, and the kit has no current or
       receiver data for a kit histogram.
     - medium
     - ``Z`` and disable points come from the lumped playback cases, every ``Z`` item of
       ``signoff`` is named in the report as left out with the reason, and the current and
       receiver classes carry only the ngspice histogram. The kit's disable tables follow another
       definition, which the report says beside that histogram.
     - ``tests/test_report.py``, ``doc/report.md``
   * - 78
     - Finding 38 of the sixth round: with ``checks.py`` moved into ``worstarc/checks/`` as it
       stood, playback and its case lists would import Liberty reading from a later stage, so a
       layers contract fails on the imports of the day.
     - low
     - Liberty reading (``read_library``, ``timings``, ``grid_of``, ``library_units`` and their
       helpers, now public as ``numbers``, ``attribute`` and ``subgroup``) moves beside the writer
       into ``worstarc/characterise/liberty_reader.py``, with its own ``LibraryError``, of which the
       checks' ``CheckError`` is a kind.
     - ``lint-imports`` in ``make check``;
       ``tests/test_layout.py::test_layers_contract_holds_on_the_tree``
   * - 79
     - Found while grouping the flat package of 28 modules and 89 imports by stage: the path check
       and the decks import the RC nets, discovery and the kit header import the ngspice module for
       the kit root, and the discovery report module also held the accuracy report, so three
       imports ran against the data flow.
     - low
     - One folder a stage (``kit``, ``discovery``, ``characterise``, ``playback``, ``checks``) with
       ``cli.py`` on top. The nets and the ngspice module sit with the kit inputs, the accuracy
       report lives in ``worstarc/checks/report.py``, and the receiver check has its own module
       beside the vector check. The moves are one commit of renames, so ``git log --follow`` keeps
       each file's history.
     - ``lint-imports`` in ``make check``; ``tests/test_layout.py``
   * - 80
     - Nothing held the order of the stages, so a later upward import (the kit importing the
       playback) would pass every test.
     - medium
     - A ``layers`` contract of import-linter in ``pyproject.toml``, run by ``make check``
       (``make imports``).
     - ``tests/test_layout.py::test_upward_import_breaks_the_layers_contract`` with
       ``tests/cases/imports/kit_imports_playback.patch``, a deliberate test bug applied to a copy
   * - 81
     - ``.venv/installed`` depended on ``pyproject.toml`` alone, so after a source change
       ``make lib`` left the console script on the old installed copy, and ``pip install .`` left
       setuptools' ``build/lib/worstarc`` beside the built libraries.
     - medium
     - ``make lib`` installs the package in editable mode. A source change needs no reinstall,
       and the wheel is built outside the project.
     - ``tests/test_layout.py::test_console_script_runs_the_edited_source_without_a_reinstall``
   * - 82
     - An RC playback row looked the driving arc's tables up at the wire and the driver's own
       capacitance and left out the pin capacitance of the receivers at the far ends. The row's
       load, the ngspice window and the receivers' first run all came from that lookup, and
       ``fanout_200um`` carries three inv_1 pins beside its wire. The NLDM columns of an RC row
       stay empty, since NLDM on a net is reported through the effective capacitance.
     - low
     - The lookup takes the wire, the driver's own capacitance and the receiving pin's
       ``rise_capacitance`` or ``fall_capacitance`` at every far end, for the output edge, read
       from the written library. A missing or garbled pin capacitance fails the case.
       ``playback.md`` says which load an RC row takes.
     - ``tests/test_playback_rc.py::test_rc_lookup_against_a_second_interpolation`` (within
       0.1 % of a second interpolation in the test), ``test_rc_lookup_fails_on_a_missing_or_garbled_receiver_pin``
   * - 83
     - ``signoff/pending`` held no row for the parts not built (the flip-flops and latches, ECSM,
       and the kit cells outside the eleven), so an empty list would not have meant a whole kit.
     - medium
     - One row each: ``own:part:sequential`` (the 14 sequential cells), ``own:part:ecsm``,
       ``own:part:kit-cells`` (the 56 other cells not built) and ``own:part:clock-gates``
       (lgcp_1, slgcp_1 and sighold).
     - ``tests/test_pending.py::test_every_kit_cell_is_built_or_named_by_one_part_row``, which
       reads the kit's cell list from its CDL
   * - 84
     - The judge simulated the midpoint of every interval of the final grid at every point of the
       other axis: 257.7 points a state and edge over the eleven cells at both corners, 63 % of
       them probes, and CI on two cores at 46 min 36 s to 52 min 50 s against the architecture's 45.
     - medium
     - The screen of ``doc/design.md`` (the grid): an inner interval is probed only where the
       estimate D h² / 4 from the second divided difference at either of its nodes passes 0.4 of
       the refinement bound, and the first and last interval of each axis always. Chosen by the
       judge study (``python -m worstarc.characterise.judge_study``), which replayed each rule on
       the 53,610 points of the earlier judge and judged its tables at all of them: 169.7 points a
       state and edge, none past the whole bound. The screen at 0.5 passed two points past it, the
       centre rule and the screen with centres needed more points (297.0 and 183.0) and the second
       passed two points past the whole bound. The architecture's goal of 150 points a state and
       edge is not reached: the grid points alone are 92.3 a state and edge, and 49.9 of the 92.9
       midpoints judged a state and edge lie in the first and last intervals, which the study
       shows must stay probed.
     - ``tests/test_grid.py`` (the screen tests: just past and just inside the share, estimates of
       each sign in both orders, a kink in the first interval); the study's table and the build
       counts in ``doc/results.md``; ``signoff arcs`` between points and the receiver and playback
       checks at their seeds in the clean-clone run that ``doc/results.md`` names
   * - 85
     - A bump inside an inner interval that leaves every node of the grid on a line (a made-up
       delay, linear at the template points with 10 % at the midpoint of the second interval) has
       second differences of zero on both sides, so the screen never probes it and the table
       misses there.
     - low
     - None in the rule: the first and last interval rule catches such a bump only at the ends,
       and a sign rule (probe where the two estimates differ in sign or by a factor of 4) saw
       nothing more past the whole bound in the study while costing 11.8 points a state and edge.
       The between-points items of ``signoff arcs``, the receiver check and playback simulate
       points that no rule chose.
     - ``tests/test_grid.py::test_a_kink_in_an_inner_interval_is_probed`` (a listed miss, strict
       xfail)
   * - 86
     - Finding 35 of the sixth round: the CI sample (the eleven cells) saves no CI time, and the
       build's 48 CPU minutes were passed.
     - medium
     - The slowest measured two-core run is the CI figure. Time came back first from the screen
       of row 84. A cell or case that joins the sample names what leaves CI; none joined here.
     - the transients and two-core time before and after the screen in ``doc/results.md``
   * - 87
     - A merged cube (mux2_1 ``A0`` with ``A1`` free, ``A1`` with ``A0`` free) simulated in the
       state that is slowest at the template's four corners and centre alone: the states cross
       inside the grid (another state is slowest at 5 to 27 of the 80 to 90 reference points), so
       the one-state table reads the delay up to 1.40 of the whole bound fast and the slew up to
       8.10 of it off.
     - medium
     - Not taken: every state of a merged cube is still simulated at every point. No cube of the
       eleven cells has states that stay apart at the screening points, so no rule that keeps them
       apart could be measured here; mux4_1 is the case for the whole kit.
     - the merged-cube table of the judge study in ``doc/results.md``
   * - 88
     - Input pin capacitance taken as the charge from the start of the input ramp to the end of the
       window holds the Miller charge that the receiver draws after its input has switched (inv_1
       ``A`` 3.75 fF at typ, 2.95 fF rise and 2.88 fF fall between the slew thresholds). OpenSTA
       3.1.0 reads no receiver capacitance, so on nets loaded by pins every stage read slow: inv_1
       into one inv_1 +10.6 % at the driver, the mapped adder's ``adder_sum`` +11.0 % at typ and
       +10.4 % at slow on the falling input, and a benchmark path outside the project +10.4 %.
     - high
     - The pin capacitance is the charge between the input's slew thresholds over their step, each
       edge apart (``doc/design.md``, characterisation), chosen by the pin capacitance study of
       ``doc/results.md`` over four definitions on five paths. Every study path lies within
       -7.2 % and +3.3 % with it; every deep path now reads fast on the rising input (-4.5 % to
       -7.2 %), which is left as it is.
     - ``tests/test_pin_study.py`` (each definition against its closed form on a linear capacitor
       and on a late current, a missing crossing); ``tests/test_ccs.py`` (the pin capacitance from
       the receiver segments, equal and unequal steps in both orders); ``tests/test_pin_load.py`` (an edge just past 2 % in both
       signs, swapped edges in both orders, the committed sample against a fresh run and swapped);
       ``make paths`` (``adder_carry``, ``adder_sum``, ``compare`` and the ``receiver_pair`` stage
       within 2 %) and ``make pinload`` in the clean-clone run that ``doc/results.md`` names
   * - 89
     - A path whose port is named ``gt`` (the comparator's output) stopped ngspice's ``wrdata``
       with "syntax error in line segment": a bare node name that is a word of ngspice's
       expressions (``gt``, ``eq``, ``and``) is read as an operator.
     - medium
     - Every SPICE node of a net in the path deck is named ``n_`` and the net.
     - ``tests/test_paths.py::test_ngspice_words_are_not_bare_nodes``; the ``compare`` path in
       ``make paths``
   * - 90
     - A path case without wires wrote an empty SPEF, which OpenSTA refused ("path.spef line 16,
       syntax error"), so no path loaded by pins alone could be timed.
     - medium
     - A case without nets writes and reads no SPEF and skips the annotation report; the SDF run
       is kept.
     - ``tests/test_paths.py::test_pair_without_wires_runs_its_stage``; ``adder_carry``,
       ``adder_sum``, ``compare`` and ``receiver_pair`` in ``make paths``

   * - 91
     - Design review finding 47: einvn_2 ``A->Z`` falling at typ (slew 1.0651126 ns) into 3 mm of
       minimum-width Metal2 to two receivers. The Ceff iteration cycled between about 219 and
       223 fF and raised, which ended the whole playback run. ``R_d``, the slope of one load
       interval of the transition table, jumps at every grid load, and the map jumped across its
       diagonal at 221.03 fF (1,443 Ω below it, 1,695 Ω above).
     - high
     - ``R_d`` interpolates the interval slopes between interval middles, so the map is
       continuous; Ceff is found by Illinois false position in the bracket of the pi model's near
       and total capacitance, to 0.1 %. A map that jumps across its diagonal, or stays on one
       side, fails the case with the bracket and its ends' values (``doc/design.md``, playback).
     - ``tests/test_ceff.py`` (a made-up map that jumps across its diagonal, maps that cross it at
       slopes of -3, -30 and 0.5, maps on either side, ``R_d`` continuous across a grid load and
       in the last interval, the trial limit just met and just passed); the net
       ``metal2_narrow_3mm`` and its case in ``tests/cases/playback_probes.toml``, in ``make
       playback``
   * - 92
     - One playback case that cannot run (a Ceff, driver, solver, ngspice or measurement error)
       raised out of its worker and ended the run, losing that case's finished CCS result and
       every case after it.
     - high
     - Such a case is a miss with its reason in ``playback.md`` and ``playback.csv`` (a row for
       each node of an RC case), the other cases run, every report is written and the command
       exits non-zero. Where only the Ceff step fails, the CCS figures are kept and judged.
     - ``tests/test_playback.py::test_a_case_that_cannot_run_is_a_miss_and_the_run_goes_on``;
       ``tests/test_playback_rc.py::test_a_ceff_that_cannot_be_found_keeps_the_ccs_result``
   * - 93
     - A draw with seed 20261229: xnor2_1 ``A->Y`` rising at typ, default group, slew 1.9631 ns into
       7.4707 fF. CCS gives a slew of 119.8 ps against the NLDM lookup's 128.5 ps (1.34 of the
       bound), while ngspice's two states span 88.6 to 317.6 ps. The grid points around the case
       take both states, as for the listed xor2_1 ``B->X``.
     - medium
     - The library writes no group without ``when`` beside ``when`` groups (row 95). The case runs
       on the ``when B`` and ``when !B`` groups at its point, and the pending row came out.
     - The case in ``tests/cases/playback_probes.toml``, in ``make playback``
   * - 94
     - A draw with seed 20261229: buf_8 ``A->X`` falling at typ, slew 29.2 ps, into 1 mm of
       Metal1 to five receivers (``fanout_m1_1mm``). The driver-pin slew is 35.66 ps in CCS
       playback against ngspice's 38.11 ps (1.23 of the bound); the far ends pass. The falling
       output capacitance estimate of buf_8 (26 fF against 16 fF rising) is suspected.
     - medium
     - None yet. The arc's vectors at typ are left out and it stands in ``signoff/pending`` with
       its error, until the output capacitance is measured a second way.
     - The net ``fanout_m1_1mm`` and its case in ``tests/cases/playback_probes.toml``; the pending
       gate of ``make check``
   * - 95
     - Design review finding 40 and row 75, measured again: a draw with seed 20261227 read 42 of 528
       RC rows of ``when`` states more than 10 % off in slew in OpenSTA with case analysis, up to
       +110 % (xnor2_1 ``B->Y`` when ``A`` at slow into 500 µm of Metal2, 700 ps against 333 ps).
       The default group study found the same 34 of 120 rows at typ under every form of the group
       without ``when``, none included: OpenSTA 3.1.0 merges into the pin the slew of every group
       of the arc, the other ``when`` groups too.
     - medium
     - The library writes no group without ``when`` beside ``when`` groups, which together cover
       every sensitising state. OpenSTA on the RC benches, ``signoff`` and Yosys read it as they read
       the others, every path stays within its bound (``adder_sum`` falling moves by 1.0 point), and
       the groups that could not be played back are gone. The OpenSTA slew merge is
       left as it is, because no form of the library changes it; the path ``three_state`` passes
       with it (+8.7 % and +9.6 %).
     - The default group study of ``doc/results.md``;
       ``tests/test_default_study.py``;
       ``tests/test_playback_cases.py::test_a_case_of_a_group_without_when_runs_on_each_when_group``;
       ``tests/test_report.py::test_a_group_without_when_beside_when_groups_fails``
   * - 96
     - A draw with seed 20261227: xnor2_1 ``B->Y`` rising at typ in the group without ``when``,
       slew 1.486 ns into 2.24 fF. CCS gave a slew of 122.5 ps against the NLDM lookup's 113.0 ps
       (1.69 of the bound), as for xor2_1 ``B->X``.
     - medium
     - The group is no longer written (row 95). The case runs on each ``when`` group of the arc at
       its point and passes.
     - The case in ``tests/cases/playback_probes.toml``, in ``make playback``
   * - 97
     - A draw with seed 20261227: xnor2_1 ``B->Y`` when ``A`` falling at slow, slew 0.4043 ns into
       83.56 fF. The played-back output stayed at 1.077 V. The vectors of the heavy loads start
       250 to 400 ps before the input's delay threshold on a slow creep, so at the lowest levels the
       heavy trajectories cross before the light ones. Past the heaviest trajectory the driver
       extrapolated the slope ``dt/dv`` from the two heaviest loads, the line fell to zero, and the
       current stopped for good.
     - high
     - Past the heavier of the two trajectories the slope is held at least at that trajectory's
       own, so a node that lags every trajectory is always driven. The case now plays back
       797.9 ps against ngspice's 800.0 ps. A playback whose node never completes its edge stays a
       miss with the largest voltage difference.
     - ``tests/test_driver.py`` (a made-up group of one state whose heavy loads creep early); the
       case in ``tests/cases/playback_probes.toml``, in ``make playback``
   * - 98
     - buf_8's falling output capacitance was estimated at 25.9 fF at typ (16.0 fF rising). A second
       measurement in ngspice, the output's admittance with the input held at its final level,
       gives 23.9 fF falling and 15.3 fF rising at typ, and 22.7 and 15.7 fF at slow. The light
       load pairs of the estimate cross its levels while the inner stage still moves and read high
       (41 fF at 40 % of the swing for the lightest pair), and refinement adds loads at the light
       end, where the pairs were counted from.
     - medium
     - The estimate takes the median over the four pairs of the heaviest five loads (24.5 fF
       falling and 16.0 fF rising at typ). buf_8 falling into ``ladder_2mm_400ff`` at 108.1 ps
       (seed 20261227) moved from 1.03 to 0.82 of the bound in a one-off run; into
       ``fanout_m1_1mm`` it stays past the bound, because the CCS edge's first 20 % runs at
       24.7 V/ns against ngspice's 20.0 V/ns while the inner stage still rises, which no value of
       the capacitance mends (row 94).
     - ``tests/test_playback_rc.py`` (a device current that settles while light loads are already
       on their edge, a light load added and the vectors reversed, five and six loads); both buf_8
       cases in ``tests/cases/playback_probes.toml``
   * - 99
     - Found with row 98: the CCS driver's hand-over across the rail band before the vectors' early
       window gives 0.6 to 0.8 mA at the band's edge and none at rest, so the node's rest state is
       unstable and round-off can start it about 4 ps early. buf_8 into ``fanout_m1_1mm`` reads a
       delay 2 ps shorter at 24.00 fF of output capacitance than at 23.99 fF.
     - medium
     - Before the early window the current is held at zero inside the band. buf_8 into
       ``fanout_m1_1mm`` then reads 72.20, 72.20, 72.18 and 72.16 ps at 23.99, 24.00, 24.45 and
       25.00 fF (70.11, 70.42, 72.18 and 70.61 ps before), in a one-off run on the libraries built
       from 433a996.
     - ``tests/test_driver.py::test_node_rests_in_the_rail_band_before_the_vectors_start`` (loads
       whose edges start later the heavier they are, so the level tables reach back before the
       early window; 0.64 mA at half the band before the fix)
   * - 100
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless told otherwise, so every test
       that compared seconds, farads or amperes with a relative tolerance alone passed anything
       within 1 ps or 1,000 fF of its expected value.
     - medium
     - Every such comparison gives ``abs``. Two checks then failed and stand as listed misses: the
       ramp and delay definitions of the pin study read 1.995 fF against 2 fF, because the test's
       stimulus from ``numpy.gradient`` puts half a sample of charge before the ramp, and the
       sample's pin capacitance was still expected at 3.749 fF, its value before the pin
       capacitance study. A test that reads the expected value from the sample's pin stands beside
       the second.
     - ``tests/test_pin_study.py::test_definitions_of_a_linear_capacitor_agree`` (strict xfail for
       ``ramp`` and ``delay``); ``tests/test_sta_playback.py::test_sample_related_capacitance``
       (strict xfail) and ``::test_sample_related_capacitance_is_the_written_pin_capacitance``
   * - 101
     - Chains without wires read -18.3 % with lightly loaded side receivers and +10.9 % with
       eighty inv_1 behind each.
     - high
     - Pin capacitance is the ramp charge with 9.6 fF a drive on the output, at 130 ps times the
       corner's slew ratio.
     - Path cases ``fo4_chain_*``, ``heavy_chain_*`` and ``heavy80_chain_300ps``; ``make pinload``
   * - 102
     - OpenSTA 3.1.0 merges into ``three_state``'s ``u1/Y`` the slew of xnor2's ``when !B`` group
       while ``B`` is held high, and the path read +8.7 to +9.8 % slow on its rising input.
     - medium
     - The path check disables every edge whose arcs the constants disable, a ``when`` group whose
       condition they make false included.
     - ``tests/test_paths.py::test_when_groups_of_the_other_sense_set_no_slew`` and
       ``::test_when_groups_that_the_constants_make_false_set_no_slew``
   * - 103
     - At 6.6 fF a drive the ``receiver_pair`` stage read inv_1's delay +7.9 to +13.0 % slow, past the
       10 % that a stage may have, because the figure holds more charge than the driver delivers by
       its delay threshold.
     - medium
     - The stage is dropped. ``make pinload`` checks the figure at the build's point within 2 %, and
       ``receiver_pair`` stays a path case at that point.
     - ``tests/test_pin_load.py::test_fresh_run_passes_the_sample_and_fails_it_swapped`` and
       ``::test_a_case_off_the_build_point_fails``
