Design review
=============

Before any design work the plan was read against the requirements for failures in ordinary operation, at limits
and mode changes, and in the budgets, with small ngspice runs and model calculations. A second reading of the plan
and the specification, with no simulation, added four cases. This page lists each case that held for our design,
its fix, and the test or run that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A net with an 8 to 10 kOhm res_high_po leak on dfxtp_2 settles at 73% to 79% of VDD, so its rising edge
       never reaches the 80% slew threshold and the bench stops.
     - high
     - A net is accepted only if the transistor driver holding it high leaves B and every load at 85% of VDD or
       more. The levels come from ngspice runs of the extracted driver with the kit's leak device.
     - ``tests/test_study.py``: 84.9% refused and 85.1% accepted; ``wurc accept`` and the nets bench check every
       sample net.
   * - 2
     - On the Figure 4 nets the leak hangs on a 64 Ohm met1 stub, x stays below 0.01, and dropping x from rule 2
       moves T_AB by at most 3.1%, so that fault is never caught.
     - high
     - The stub family puts the leak behind a resistive li1 branch with x of about 0.2, 0.5 and 1.
     - The faults check of ``signoff run``: the drop-x patch must fail a leaky row.
   * - 3
     - One ramp and resistor cannot match both the edge and the DC droop of a leaky load (8.9% off at 100 fF
       beside an 8.2 kOhm leak).
     - high
     - The driver tables have a leak-conductance axis, the fit window is 10% to 90% of each run's own swing, and
       nets are accepted by the transistor's level.
     - The drivers bench, whose hold-out points include leaks between the fit's values.
   * - 4
     - Several flop instances in one transient cost far more per instance than one alone, so the build
       overran its budget.
     - high
     - Each worker keeps one ngspice process that loads the models once and runs its transients one after
       another with ``alterparam`` and ``reset``, at a 5 ps maximum step.
     - The seconds of each step that ``.ci/run`` prints; the budget line of ``doc/results.md``.
   * - 5
     - A driver that misses its bound at one corner is dropped from the Liberty, but the benches still run it, so
       every gating row fails and the faults catch nothing.
     - high
     - The signed-off drivers are the ``[library]`` cells of ``signoff/wurc.toml``, which the benches read.
     - ``tests/test_study.py``: a net of a driver off the list is not read or simulated.
   * - 6
     - Long met1 nets push the effective capacitance to twice the driver's max_capacitance, so its tables are
       extrapolated where order 3 matters.
     - medium
     - Resistance-dominated segments use li1, the fit grid reaches past the sample's largest effective
       capacitance and leak, and a lookup outside the fit grid raises.
     - ``tests/test_drivers.py``: a lookup outside the grid raises; the nets bench counts such a net as a 100%
       miss of its rows.
   * - 7
     - The Figure 4 sweep starts at L = 0, a lumped resistor has C = 0, and a doubling rule on ngspice runs never
       settles on a segment of a few femtofarads.
     - medium
     - Zero R, C and length are accepted and left out of the ladder; the number of sections is chosen on the
       engine, with the 40 ps floor and a cap of 64. Finding 15 later moved the choice onto the tree's own
       moments, with the same cap.
     - The sample's L = 0 nets; ``tests/test_study.py``: zero elements left out of the ladder;
       ``tests/test_ladder.py``: a zero-length segment is its parent node, a segment without C or a tree without
       R takes one section, and the former engine rule settles at once on a 1 um segment.
   * - 8
     - The cache keyed by deck text with include paths misses in every fault copy and hits after a new
       extraction.
     - medium
     - The cache key is the deck with every included file's text expanded in place, plus the wurc version.
     - ``tests/test_spice.py``: a changed netlist misses the cache and a moved one hits it.
   * - 9
     - Under the drop-x patch the engine's own level check refused a net and the bench stopped, which signoff
       counts as no catch.
     - medium
     - The engine never refuses a net; a prediction that never crosses a threshold, a failed lookup or an
       impossible load model is a 100% miss of that row.
     - ``tests/test_bench.py``: a missed crossing is a full miss; the faults check of ``signoff run``.
   * - 10
     - The plan's example net hung its leak on a node that no segment reached.
     - medium
     - The example has the stub segment E to D.
     - ``tests/cases/example_net.toml``, read in ``tests/test_study.py``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Where it stands
     - Rule or fix
   * - 1
     - The Liberty would carry only the driver-model arcs, so the latch's D to Q arc and the flop's reset arcs
       would be missing and OpenSTA optimistic by the D arrival.
     - not built yet: no Liberty is written
     - The Liberty's arc list is wider than the driver-model arcs. It carries dlxtp_1 D to Q and dfrbp_1 RESET_B
       to Q and Q_N, and the pending row of the Liberty names them until they are characterised.
   * - 2
     - The OpenSTA path from our SDF is bounded at 10% but no bench times it, so a rise and fall swap in the SDF
       writer would pass.
     - not built yet: no SDF is written
     - When the SDF is written, the nets bench times it in OpenSTA for both edges and its path error enters
       ``nets.path_error_pct`` and ``nets.leaky_path_error_pct``; any read warning fails the bench.
   * - 3
     - The CI budget had no row for the constraint runs, and its fallback ran a subset of the nets at the slow
       and fast corners.
     - not built yet: only the typical corner is built
     - Every sample net runs at every signed-off corner. A corner stays pending until its full run fits in the
       CI budget, and the constraint runs get a budget row before they are built.
   * - 4
     - The transistor reference replaced each load cell by its capacitance from the kit's Liberty, so an error in
       the load capacitance could never show, and the number did not come from our runs.
     - fixed
     - Each load cell is extracted, its pin capacitance is measured by our own ngspice runs (charge over swing)
       and used in the predictions, and the transistor reference instantiates the extracted load cells
       themselves.

Changes found in the work
-------------------------

The plan's driver model was found wanting by the drivers bench, and was changed. Each change is listed with the
run that showed the need.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Change
     - Covered by
   * - 1
     - The plan's ramp behind one resistor, with a level table and an output capacitance, missed the slew bound
       at pi hold-out points by up to 11.6% (rising, 3 fF / 8 kOhm / 25 fF) and 9.2% (falling, 50 fF / 1.5 kOhm /
       250 fF): the transistor's pull-up is 2.2 kOhm near the rail and 5 kOhm far from it, and one resistor
       fitted to a capacitor load cannot be both (the drivers bench at commit ba9afff).
     - The driver is the cell's output stage as a DC table over its gate and output voltage, with the gate ramped
       by a fitted t0 and tr and a measured Miller capacitance. The rc_reference and the playback run the same
       table in ngspice as a B source.
     - The drivers bench (hold-out points, playback against ngspice), ``tests/test_response.py`` (hand
       calculations on a stage that is bilinear in gate and output voltage, which is exactly a ramp behind a
       resistor) and ``tests/test_drivers.py``.
   * - 2
     - A first current-source model scaled the fully-on currents by a share of the input ramp. Its falling arc
       missed the slew bound by 8.2% at the 3 fF / 8 kOhm / 25 fF pi (commit ef6c5bc, which left that arc out).
     - The table over the gate voltage replaced the share, and the Miller charge is measured rather than fitted.
     - The drivers bench.
   * - 3
     - An arc whose model misses its bound must leave the sign-off by a commit, but the benches only knew cells.
     - ``signoff/arcs.toml`` lists the signed-off edges of each cell's arc; the benches gate on those and print the
       others as not signed off.
     - ``tests/test_bench.py``: an edge off the list enters no gating figure.

Review of the changed plan
--------------------------

The plan changed after the first driver was built: the stage model became the signed-off driver and the paper's
ramp behind a resistor stayed beside it as the thevenin model, the Liberty grew to seven cells, and the budgets were
rewritten. A second review of the changed plan, with short ngspice runs of the kit's plain dfxtp_2 netlist, found
four cases. The numbers follow the first review's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The leak axis of the fit grid was the same at every corner. At ss_n40C_1v60 dfxtp_2 holds Q at 79.8% of
       VDD against 60 uS (87.4% at tt), so every fit run at that leak misses the 80% slew threshold and the fit
       stops, and the only way out was to drop dfxtp_2 from the typical corner too.
     - high
     - The leak axis is set per driver and corner, a grid point whose transistor level is under 85% of VDD is
       refused before any fit run, and ``signoff/arcs.toml`` lists arcs by corner, so a miss at one corner leaves
       that corner's list only.
     - ``tests/test_bench.py``: the arc list is read by cell, corner and model, and a list without the corner
       fails. ``wurc/drivers.toml`` holds the fit and hold-out grids of each driver by corner, and
       ``tests/test_driver_cells.py`` refuses a grid point held at 84.9% of VDD and takes one at 85.1%, and shows
       that ``wurc fit`` refuses a low grid before any transient. The level of every leak of both grids is read
       off a short run that stores the output high and settles, because an operating point alone left the latches
       of dfrbp_1, sdfxtp_4 and dlclkp_4 free to settle low. Not built yet: the fit at each new corner (step 6).
   * - 12
     - A missed Liberty table took its whole cell out of the library. A miss of dfxtp_1's CLK to Q table at ss
       would leave every sample net with a black box, so every path row would fail for every driver.
     - high
     - Only the arc that misses leaves the file and is listed by name with its error. A cell leaves a corner's
       file only when it cannot be characterised at all, and the nets bench times only the paths whose arcs are
       present.
     - ``tests/test_liberty.py``: a library written with dfxtp_1's CLK to Q arc left out keeps the cell, and
       OpenSTA times a sample net from dfxtp_2 into dfxtp_1's D with no warning. ``wurc characterise`` leaves out
       only an arc whose midpoints miss, and ``signoff run`` judges the rest.
   * - 13
     - The budget rows did not add up, and one driver at one corner cost 578 s, so five drivers at three corners
       would take about 145 minutes before any Liberty run.
     - high
     - The budget is kept in core-minutes, with rows that scale by driver and corner, from measured seconds.
     - ``.ci/run`` prints the seconds of each step, ``wurc fit`` and the drivers bench print theirs per driver,
       and ``doc/results.md`` keeps the budget table per driver and step from a clean-clone CI run. The runs got
       cheaper by the levers the plan names: transistor runs as long as each load needs at a step tied to the edge,
       per-job playback steps, fewer fit evaluations, and nets joined a few to a deck. Each step still over its
       budget stands in ``signoff/pending`` as a ``miss:budget:`` row with its figure.
   * - 14
     - The thevenin model was checked at the hold-out points, but its rows were printed only, so its 11.6% slew
       miss at pi loads never failed CI, and an arc of it that passed was not protected against a later break.
     - high
     - The thevenin model has its own list of signed-off arcs in ``signoff/arcs.toml``. An arc that misses
       stays off it and stands in ``signoff/pending`` as ``miss:thevenin:CELL/CORNER/PIN/EDGE`` with its worst
       delay and slew errors. While none is signed off its rows are printed over every arc the benches run.
     - The drivers bench's thevenin figures and its per-arc lines in the bench log; ``tests/test_bench.py``: the
       thevenin figures are taken over every arc until one is signed off and over the signed-off arcs after, in
       either order of unequal values and just past each bound.

Review of the plan for OpenSTA, the inactive driver, faults and corners
-----------------------------------------------------------------------

Once five drivers were built at the typical corner, the plan gained the OpenSTA timing of every sample net, a
measured gate waveform for the stage model, a ladder rule and an rc bench that keep planted faults away from
ngspice, a locked limits file for each further corner, and a new budget table. That plan was read against the
requirements with short OpenSTA runs on the kit's tt Liberty and a linear model of one net, and its budget was
recomputed. Five cases held. Each was checked again before the plan was changed, and the calculator-switch case
was repeated with the same result. The numbers follow the earlier reviews'.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The plan's new ladder rule stopped once the DC gain and the Elmore delay settled. One pi section already
       matches both at every load of a tree with no leak, so every plain net would get one section. On
       wired_plain_l4000 a linear model gives the same 612.3 ps Elmore delay to C with one section as with 64, but
       one section puts T_AB 17.1% high, the slew at B 11.0% low and T_BC 5.2% low. The transistor reference, the
       rc_reference and the SPEF would all carry that error.
     - high
     - N is chosen on y2 and y3 at B and on the second moment of every load's transfer, each a plain nodal sum
       over the ladder, which must change by less than 0.1% from N to 2N sections. A test will check that
       wired_plain_l4000 gets more than one section, and the new N will be tabled against the old one on every
       sample net.
     - Built. ``references.sections_of`` chooses N on y2 and y3 at B and the s^2 term of every load's transfer, from
       the tree's own R, C and G. ``tests/test_ladder.py`` checks that wired_plain_l4000 gets more than one
       section (one section matches 64 in DC gain and Elmore delay to C but not in the s^2 term), that none of
       the method's code is called on the way, and prints the new N beside the former engine rule on every
       sample net with the delay difference the two ladders make.
   * - 16
     - The budget table did not add up. Its rows came to 125.5 core-minutes for five drivers at three corners,
       where 118 was written and CI has 120, and its measured column summed to 42.4 core-minutes, not 32.5. With
       the faults cut to 1 core-minute, the measured rows at three corners with the constraints and OpenSTA still
       came to about 113, before the seventh cell and the new nets.
     - high
     - The rows are corrected and sum to 98 core-minutes, which keeps a fifth of CI spare. The Liberty (7.1
       core-minutes against 6) and the benches (2.4 a driver against 2.2) must get cheaper, for example by running
       each driver's capacitor-load transients once for both the fit and the Liberty. A measured slow-corner run
       replaces the tt seconds before a corner is included.
     - The budget table in the Budget section of the results, from a clean-clone CI run, and the ``miss:budget:``
       rows of ``signoff/pending``. ``.ci/run`` prints the seconds of each step and, after the sign-off,
       the seconds of the nets bench's OpenSTA runs.
   * - 17
     - OpenSTA 3.1.0 keeps state across ``set_delay_calculator``. Run after dmp_ceff_elmore in the same process,
       dmp_ceff_two_pole reported a rising wire delay of 0 ps where a fresh process gave 10.2 ps. Under arnoldi,
       ``report_dcalc`` printed the lumped table's delay while the timed path used another. With an ideal clock,
       CLK to Q was looked up at zero input slew (287.5 ps, against 305.8 ps at 50 ps).
     - medium
     - Each corner, Liberty and calculator gets an OpenSTA process of its own, every figure is read from the
       timed path, and the SDC propagates the clock with the net's input slew. The bench log says for each
       Liberty whether prima reproduces dmp_ceff_elmore.
     - Built. ``wurc/sta.py`` runs one process for each Liberty and calculator and reads every
       figure from the timed path of ``report_checks -unconstrained``, and its SDC propagates each net's clock
       with the net's input slew. ``tests/test_sta.py`` checks, for each calculator, that one net's figures from
       the bench equal those of a fresh process timing that net alone.
   * - 18
     - A held-off ebufn_2 changes OpenSTA's timing by itself. With the instance on the net (TE_B tied high, the
       kit's 2.75 fF Z pin), the default calculator gave a rising CLK to Q of 394.7 ps and a 530.7 ps slew at
       the load. With the same 2.75 fF written as wire capacitance it gave 432.4 ps and 236.2 ps, and
       ``report_dcalc`` printed 432.4 ps for both. The SPEF figures of such a net would measure how OpenSTA
       treats a second driver rather than its delay calculation.
     - medium
     - An inactive-driver net is timed twice from SPEF, with the instance as a user's design has it and with the
       instance replaced by its measured off-state capacitance, and both are printed under their own names. The
       second run must equal a plain net of the same capacitance within 0.1%, which a test will check.
     - Built with the inactive-driver nets. ``wurc/sta.py`` writes each such net twice, as ``instance`` and as
       ``capacitance``, and the OpenSTA rows and the SDF run take the second. ``tests/test_inactive.py`` times
       the second form beside a plain net with the same capacitor and finds them equal within 0.1%.
   * - 19
     - Both further corners stood in one locked limits file, to be included once both passed. If ss passed and
       ff's median against the kit's tables missed, the file could not be included, because signoff does not
       let a missed median stand as pending. ss would then gate nothing, and a later break at ss would go
       unseen, although a miss at one corner is meant to remove that corner only.
     - medium
     - Each further corner has a locked limits file of its own, included as soon as that corner is built and
       passes. A corner that misses as a whole leaves alone and stands on the pending list with its error.
     - The sign-off configuration. ``signoff/wurc.ss_n40C_1v60.limits.toml`` and
       ``signoff/wurc.ff_n40C_1v95.limits.toml`` are copied into the project but not included by
       ``signoff/wurc.toml``, and each corner stands in ``signoff/pending`` as ``unbuilt:corner:ss_n40C_1v60`` or
       ``unbuilt:corner:ff_n40C_1v95`` until it is built and passes.
   * - 20
     - A held-off ebufn_2 tied A high made order-3 T_AB up to 11.4% long: its AC capacitance at VDD served both
       edges.
     - high
     - Each edge takes the charge to 50% of VDD.
     - ``tests/test_inactive.py``; A-high nets in the sample.
   * - 21
     - One probe point chose each arc's side state, so dfrbp_1's clear fall_transition ran 6.6% short with CLK
       high.
     - high
     - Every side state runs at every point; each entry takes the slowest.
     - ``tests/test_liberty.py``, a deck of its own.
