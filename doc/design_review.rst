Design review
=============

The plan in the architecture document was checked by reviewers who had no part
in writing it. They were given only the requirements and the plan, worked
concrete cases with short ngspice probes, and reported the faults they could
show. Every finding was fixed in the plan, and the table below keeps each one
with the test or run that covers it.

Severity is as the reviewers rated it. A high finding means the requirement
could not have been met as planned, and a medium one means it fails in some
runs or corners.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - The storage nodes of latch_x1 and nandsr_x1 were the output pins. One
       hs inverter input (3 fF) on Q alone sent 64 of 64 bits the same way,
       0.3 fF shifted the offset by 1.0 to 1.4 sigma and 0.1 fF by 0.38 sigma.
       An unloaded bench would rank the cell first while the loaded array sits
       at bias 1.
     - High
     - Every latch-type cell drives a matched output inverter from each
       storage node. Benches load the outputs with the worst legal split. An
       own measurement keeps the storage-node capacitance difference of the
       extracted netlist below 0.05 fF.
     - The matched output inverters are drawn in efmir_latch_x1 and
       efmir_nandsr_x1. The measurement ``efmir storage`` holds the extracted
       storage-node capacitance difference below 0.05 fF and has unit tests.
       In the storage run of the first two cells the difference is 0.008 fF
       (latch_x1) and 0.020 fF (nandsr_x1). EN runs between the two node
       lines of latch_x1, so both couple to it alike (0.441 and 0.451 fF).
       The puf benches of latch_x1 and nandsr_x1 load Q with the largest
       Liberty load (0.16 pF) and leave QB or QN open, at all four spec
       corners, and so do the resolution fit of ``efmir lib`` and ``efmir mc``.
   * - R2
     - The sizing objective counted worst-corner flips of 64 fixed draws and
       moved in steps of 1/64. Doubling the equaliser took 8 flips to 7, inside
       the binomial spread of 2.6. The best of 820 candidates was fitted to
       seed 3 and did not repeat on another seed.
     - Medium
     - The objective uses a continuous per-instance margin read from the same
       transient. The initial and final sizes are scored again on an unseen
       seed with the extracted netlist and at least 512 bits, and the gain is
       given with its interval. A gain inside the interval is reported as no
       gain.
     - ``efmir size`` takes each instance's balance current at the condition
       over sigma, signed by its balance at enrolment, as a margin, and
       counts a margin m as a flip with probability 1 - Phi(m / 0.05). The
       hard count is printed beside it. ``--rescore`` scores the initial
       and best extracted netlists on 512 unseen instances and gives the gain
       with a Newcombe interval, no gain where it holds zero
       (``tests/test_sizing.py`` holds the interval to a hand calculation).
       On nandsr_x1 the objective fell from 0.091 to 0.015 (PSO) and 0.030
       (ABC) on its own 64 instances. On 512 new ones the PSO sizing flipped
       7 bits at ss_125C_1v62 against 19, a gain of 0.023 (0.004 to 0.045),
       and nandsr_x1 took its sizes. The ABC sizing showed no gain
       (``runs/sizing.md``).
   * - R3
     - The latch_x1 phases were stated the wrong way round. With a PMOS
       precharge and an NMOS foot on one EQ net, the cell evaluates with EQ
       high and precharges with EQ low.
     - Medium
     - The pin is renamed EN. EN low resets, a rising EN evaluates and EN high
       holds the result.
     - The latch_x1 pin is EN, with low reset, rising evaluate and high hold.
       signoff's logic check already drives the extracted cell with its own
       alternating EN vectors at all four corners. Every reset step agrees
       with the model. The evaluation steps differ, because the nominal cell
       resolves to Q = 1 each time while the model's RESPONSE defaults to 0.
       The vectors that mark evaluation unjudged come with the Liberty step.
   * - R4
     - In the NAND SR arbiter the sequence A=1, B=1, then A=0 hands the
       decision to B. The cell does not hold it until both inputs fall.
     - Medium
     - The model and the datasheet state that the decision is valid only
       while both inputs are high. The readout captures it before the launch
       edge falls, and the sequence is part of the ``vectors`` step.
     - signoff's logic check judges arbiter_x1 on the vectors A=1, B=1, A=0,
       B=0, B=1, A=1, B=0, A=0 at all four corners, where A falling hands the
       decision to B and B falling hands it back. The Verilog model does the
       same, also when A falls before the race has resolved
       (``tests/cases/models/tb_race.v``). The chain bench and ``efmir mc``
       hold both launch edges high until they read the arbiter, at
       ``efmir_resolution_ns`` after the later arrival at the latest. The
       datasheet and the array's readout are not written yet.
   * - R5
     - Sign-off takes its models from $SIGNOFF_HEADER, and a no-mismatch patch
       in the mc deck writer never reached a spec row. The fault went uncaught
       and CI failed on a clean tree.
     - High
     - Two faults replace it. The ``puf`` bench sets MC_MM_SWITCH=0 after the
       header, which fails spec uniqueness. The deck-writer patch is caught by
       an own test of ``efmir mc`` run by command.
     - Both faults are ``[[fault]]`` entries. ``no_mismatch_response`` sets
       MC_MM_SWITCH=0 after the header in the response and enrolment decks of
       the puf bench and targets the latch_x1_uniqueness row.
       ``no_mismatch_study`` loads the corner's model section without _mm in
       the ``efmir mc`` deck writer and is caught by
       ``tests/built/test_mc_command.py``, run by command. signoff's faults
       check caught both in the CI run of commit d578854.
   * - R6
     - A row with mismatch samples contains no nominal cell, so one row cannot
       give offset over sigma. The mean of 64 per-instance offsets has a
       standard error of 0.125 sigma against a bound of 0.2 sigma.
     - High
     - The nominal offset comes from a row without samples and sigma from a
       row with samples. A goal bounds the worst offset over the least sigma.
     - A nominal run of each puf bench prints ``offset`` with mismatch off,
       and a sample run prints ``sigma`` from 64 instances and
       ``offset_in_sigma``, the bench's own nominal offset over that sigma at
       the same corner. The locked goal divides the worst offset by the least
       sigma. The offset is a bisected balance current, so it carries no
       sampling error of a mean, only a bisection step of 0.001 uA
       (0.0006 sigma at the least sigma of latch_x1).
   * - R7
     - Deck cost grows with size. 512 cells took 103 s and 3.4 GB (0.82 MB a
       device), the planned deck of 25,000 devices would need 20 GB, and the
       grid at W = 32 would take at least 2.6 hours.
     - High
     - Every session is budgeted by device count, with at most 8,000 devices.
       Sign-off decks hold 64 cells, grid words are 8 bits, and every deck
       runs with the kit's spinit.
     - Every session of ours holds one instance (the puf benches and the
       resolution fit) or one word of W cells (``efmir mc``), seeded in a
       loop, and ``efmir mc`` refuses a word past 8,000 devices as counted
       from the size table. The run folders get the kit's spinit. A study of
       64 words of 8 latch_x1 is 104 devices a session (see
       ``runs/puf-benches.md`` for its time and memory).
   * - R8
     - On a 2-core CI machine the plan needed about 360 core-minutes of
       ngspice, past the hard limit of 120 minutes.
     - High
     - Characterisation runs one session per cell and corner and steps with
       alterparam. The CI budget is set in core-minutes for 2 cores and
       measured under taskset before W, S and the sample counts are fixed.
     - Characterisation runs three sessions per cell and corner (static,
       timing and pulse) and steps slew and load with alterparam, and the
       latch types add one resolution session. ``.ci/run`` prints every
       stage's time. The commit that added the puf benches ran green on a
       clean clone under ``taskset -c 0,1`` in 2,406 s, of which ``efmir lib``
       took 1,316 s and signoff, with the five faults, 811 s.
       ``runs/puf-benches.md`` projects eight cells to about 82 minutes on two
       cores, 22 past the limit, mostly in characterisation.
   * - R9
     - PSO scores 820 candidates and ABC 1,620, at about 22 to 60 s each. That
       is 45 to 90 minutes on 8 cores and 2.5 to 5 hours on 2, where 30
       minutes was planned. A 16-stage arbiter chain of 64 instances is a
       20 GB deck.
     - Medium
     - Sizing studies run outside CI with a stated time, and CI runs a smoke of
       4 particles by 2 epochs. An arbiter candidate is a chain of at most
       2,000 devices.
     - Each run report gives its ngspice sessions and time. One nandsr_x1
       candidate takes about 9 s for its arcs and about 14 s a condition for
       64 balance currents on one core, and a candidate the delay bound
       rejects costs only its arcs. CI runs PSO with 4 particles and ABC with
       4 food sources by 2 epochs on 8 instances in a copy of the tree
       (``tests/built/test_size_runs.py``).
   * - R10
     - With mirrored devices searched apart, two pull-downs one step apart are
       already 0.15 to 0.25 sigma off. A cell whose pull-downs differ by 1 um
       always gives the same value and scores 0 flips, the best objective,
       while it fails bias and uniqueness.
     - High
     - A mirrored pair of devices is one search variable.
     - ``tests/built/test_size_variables.py`` finds each device's mirror by
       its terminals in the schematic's netlist under the cell's map of
       mirrored nets and requires both in one entry of the size table, for
       latch_x1, nandsr_x1 and arbiter_x1.
   * - R11
     - All four sizing corners were ss or ff at 1.62 V. On 256 instances they
       gave 0, 0, 0 and 1 flips, while ff at 125 C and 1.98 V gave 6 and fs at
       -55 C and 1.98 V gave 4.
     - High
     - The sizing corners are tt, ss, ff, sf and fs, each at -55 and 125 C and
       at 1.62 and 1.98 V.
     - ``efmir size`` scores the initial sizing at all twenty conditions,
       searches on the four worst and scores the best at all twenty again,
       and each run report lists every condition's expected and hard flips
       for both.
   * - R12
     - One grid step of the offset fault moves the offset by 0.15 sigma at tt
       and 0.25 sigma at ss, -55 C. Placed on the side that cancels a residual
       of +0.10 sigma, it is never caught.
     - Medium
     - The patch widens the side that adds to the measured residual, and its
       build remakes layout and extraction. An own test fails if the residual
       changes sign.
     - The nominal latch_x1 leans toward Q = 1 (balance current -0.23 uA at
       tt, 0.08 sigma, and -0.07 uA at ss, -55 C). ``latch_offset`` widens
       MNXL, the pull-down of the left node, from 0.50 to 0.55 um in the size
       table, the schematic and the layout source, and its build remakes the
       layout; signoff extracts it again. In a probe of the patched cell the
       balance moved by 0.158 sigma at tt and 0.250 sigma at ss, -55 C, and
       in the faults check of commit d578854 the row rose to 0.175 to 0.292,
       past 0.2 in six of eight samples.
       ``tests/built/test_residual_sign.py`` fails if the nominal cell stops
       leaning toward Q = 1 at tt or at ss, -55 C.
   * - R13
     - The delay bound was taken only at ss, 125 C, yet in this kit the pfet is
       stronger there than cold (51 against 37 uA at -55 C). A candidate could
       meet the bound while its rise at ss, -55 C was 12% over the initial
       worst.
     - Medium
     - The bound and the arcs of every candidate are taken at both ss
       temperatures. ss_125C_1v62 and ss_n55C_1v62 are both Liberty corners.
     - Partly covered. Both slow corners are characterised, and signoff's arcs
       check passes nandsr_x1 at both. ``runs/slow-corners.md`` compares every
       table point of the two: the rising outputs of nandsr_x1 (S_N to Q,
       R_N to QN) are 18 to 51% slower at -55 C everywhere, and every falling
       arc is slower cold at some points and hot at others (0.84 to 1.99 times
       for latch_x1's EN to Q). No single ss corner bounds every arc.
       ``efmir.delay_bound`` takes every arc at both slow corners, and
       ``tests/test_delay_bound.py`` rejects an arc one float step past the
       bound at each of them and accepts one at it. On nandsr_x1's schematic
       the bound is R_N to QN rising at ss_n55C_1v62 (478.5 ps against
       389.1 ps at ss_125C_1v62).

Second review
-------------

A second reading of the plan and the specification raised four more cases,
found by reasoning and without simulation. Each was worked with the shortest
run or calculation that shows it. All four held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - S1
     - rbit_x1 is meant to be decided by noise, yet random mismatch remains.
       A pair of 0.42 by 0.15 um nfets has about 78 mV of offset sigma, while
       thermal noise on a 3 fF node is about 1.2 mV rms. Only about 2% of
       cells lie within two noise sigmas of balance, so almost every cell
       repeats one value. Bias over 64 different instances still reads near
       0.5, so every row passes while the silicon gives no random bits.
     - High
     - rbit_x1 gets an offset trim with a calibration loop, and a bench with
       transient noise and mismatch that bounds each instance's own fraction
       of ones over repeated evaluations. The cell is held back until it
       passes that bench.
     - Not built yet. The rule stands in the pending row of efmir_rbit_x1.
       Calculation: kT/C at 3 fF and 300 K is 1.17 mV rms, and a normal
       offset of 78 mV sigma lies within 2.34 mV of zero with probability
       0.024.
   * - S2
     - Automatic routing of the race nets sets the array's bits. One
       YA-to-A net 10 um longer than its twin adds about 2 fF, which at
       100 uA and 1.62 V is 16 ps of skew, about 1 sigma of a four-stage
       chain. Separately routed S_N and R_N nets do the same. The puf bench
       joins cells ideally and block sign-off checks no race skew.
     - High
     - The race nets of puf_array32 are routed as a matched macro with no
       buffering, with the SR release pins driven from one net, and the
       array's extracted race paths are simulated against the offset and
       bias limits.
     - Not built yet. The rule stands in the pending row of puf_array32.
       Calculation: 2 fF times 0.81 V over 100 uA is 16.2 ps. The stage
       itself is matched: in the extracted arbstage_x1 the wiring of A and B
       differs by 0.022 fF and that of YA and YB by 0.00007 fF, and 16
       mismatch samples of its schematic at tt spread one stage's skew by
       4.6 ps (rising) and 16.7 ps (falling). core32's chain is routed with
       no matching and only proves that the cells route. The chain benches
       now give the scale of the case: the launch-skew sigma of a two-stage
       chain is 12.4 to 12.8 ps at tt_025C_1v80, 22 to 24 ps at both slow
       corners and 7.4 ps at ff_n55C_1v98 (``puf_arbiter_x1``), and that of
       a four-stage chain 21.9 ps at tt, 41.6 and 42.3 ps at the slow
       corners and 12.6 ps at ff (``efmir mc``), so
       16 ps of routing skew is 0.7 sigma of a four-stage chain at tt and
       1.3 sigma of a two-stage one. ``runs/puf-benches.md`` has the
       figures.
   * - S3
     - No view gives the evaluation time. Liberty describes only reset, so
       it has no arc from EN rising to Q, OpenSTA puts no limit on the path
       to the readout, and cells near balance may be captured unresolved.
     - High
     - Measure the worst-corner resolution time with the near-zero offsets
       included, publish it as the evaluate-to-output delay, constrain the
       array readout with it, and sample responses at that time in every
       bench.
     - ``efmir lib`` writes ``efmir_resolution_ns`` into each corner's
       Liberty, and every bench reads both outputs' levels at that time. It
       is fitted from runs just off balance of the eight instances nearest
       balance, because the natural offsets of 64 instances gave a tau of
       0.23 ns at ss, -55 C while instances at balance part with 0.5 to
       1.1 ns. latch_x1 gets 4.15 ns at tt and 17.50 ns at ss_n55C_1v62.
       A first fit from the natural offsets gave 8.7 ns there, and one of 128
       sign-off instances (seed 83, 4e-5 uA from balance) was unresolved at
       that time. The array's wait is not built yet and stays with the
       puf_array32 row.
   * - S4
     - The sign-off bench for all eight cells does not fit the CI limit. At
       28 runs a topology, five latch types at 15 s take 35 core-minutes and
       two arbiters at 70 s take 65, so 100 core-minutes against 40
       budgeted. With 25 for Liberty and 20 for the rest, the total is 145 of
       the 120 that two cores give in an hour, before faults and the mc
       results that ``compare --ci`` needs.
     - High
     - Budget all eight cells and the faults when the puf bench is written.
       Nominal rows run on one instance, each sample's enrolment run is
       reused, and ``compare --ci`` reads the sign-off figures instead of
       running mc again.
     - Each latch type has its own bench. The time of each run under
       ``taskset -c 0,1`` and the projection to eight cells and the faults
       are in ``runs/puf-benches.md``.

Review of the changed parts
---------------------------

After the first puf bench was planned, the changed parts of the plan and the
lock were read again by one reviewer with no part in them, who ran short
probes. Each finding was fixed in the plan and in the lock.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - T1
     - With MC_MM_SWITCH=0 in the whole bench, both samples print the same.
       signoff calls that an error, and its faults check counts only an item
       that goes from pass to fail, so the no-mismatch fault is never caught.
     - High
     - The planted fault removes mismatch from the response deck only. Sigma
       comes from the offset deck, which keeps it.
     - ``no_mismatch_response`` patches the response and enrolment decks
       only. The bench makes no check of its own that would stop it, so the
       run prints its figures and uniqueness falls to 0 in all eight
       samples, which signoff's faults check counted as caught.
   * - T2
     - The offset fault targeted a goal, which signoff refuses as a fault
       target, and fault runs skip stretch rows.
     - High
     - The lock has binding rows CELL_offset_in_sigma (max 0.2, two samples,
       four corners), and the fault targets that row.
     - ``latch_offset`` targets spec:latch_x1_offset_in_sigma. On the
       layout before the redraw the row gave 0.043 to 0.088 unpatched and
       signoff's faults check caught the patched cell at 0.175 to 0.292. On
       the redrawn latch_x1 it gives 0.0014 to 0.041 unpatched, and the
       CI of commit fc0a424 caught the patched cell at 0.235 at
       ss_125C_1v62 (0.127 to 0.235 over the eight samples, three above 0.2).
   * - T3
     - A Liberty arc at the 1e-6 resolution time cannot re-simulate within 5%
       against the nominal 1.09 ns, and at balance Q crosses half supply and
       falls back, so a first crossing can read the wrong bit.
     - High
     - No evaluation arc in Liberty. The 1e-6 time is a defined cell
       attribute and goes into the datasheet, and the benches read final
       levels at that time.
     - The Liberty of latch_x1 and nandsr_x1 holds no evaluation arc and
       carries ``efmir_resolution_ns``, which OpenSTA and Yosys read in
       signoff's liberty check. The benches and ``efmir mc`` read levels, and
       a level within 10% of neither rail fails the run. The datasheet is not
       written yet.
   * - T4
     - At a trim step equal to the noise, 49% of well-trimmed rbit cells miss
       0.4 to 0.6. Even at p = 0.5 all 64 instances pass 100 evaluations with
       probability 0.10. trnoise does not repeat, and 400 evaluations cost
       about 17 hours a run.
     - High
     - A step of 0.6 mV or less, coarse plus fine analog trim, deterministic
       acceptance from the residual and a trrandom noise sigma, and trnoise as
       a study outside CI.
     - Not built yet. The rule stands in the pending row of efmir_rbit_x1.
   * - T5
     - 64 copies in one netlist cost 9.6 s and 0.7 GB to set up and 8 to 12 s
       a transient, so a sample run takes about 105 s and a latch type
       14 core-minutes.
     - High
     - A loop of single instances, or a margin read from one transient, and
       the budget measured again under two cores.
     - The benches loop over single instances with ``setseed`` and
       ``reset``, and bisect with ``alter``, which needs no reset. Per-run
       times under ``taskset -c 0,1`` are in ``runs/puf-benches.md``.
   * - U1
     - The chain offset read as the arrival difference at the arbiter's
       inputs: on 16 two-stage chains at tt it differs from the balancing
       launch skew by 4.1 ps rms (seed 3: -12.08 against +4.79 ps),
       anticorrelated, so sigma comes out 23% high (12.56 against
       10.17 ps) while every sign still agrees with the responses.
     - High
     - The launch skew is bisected from the arrival difference over
       +-12 ps to 0.19 ps, and sigma comes from one challenge a chain.
     - ``efmir.chain`` bisects the skew that delays the launch edge reaching
       the arbiter's B input. On the 64 chains of each sign-off sample the
       arrival difference missed the balance by 2.5 ps rms at ff_n55C_1v98,
       4.0 to 4.1 ps at tt_025C_1v80 and 6.8 to 7.2 ps at the slow corners,
       up to 17 ps, so at each slow corner one bisection ended on the edge
       of its bracket and was run again half a bracket further out. A sigma
       from arrivals would have been 1% to 16% high, and the signs of the
       two differed in 3 to 16 chains. Every response agreed with the sign
       of its chain's balance, which the bench and ``efmir mc`` require.
       ``benches/checks/chain_sigma.py`` holds the sigma at tt (12.79 ps)
       to an estimate from lone stages and the arbiter's offset as a time
       (9.31 ps, ratio 0.73, inside 0.67 to 1.5).
   * - U2
     - A time step bounded only by breakpoints at the source corners moved
       the balance skews of eight arbiter chains by -10.2 to +12.6 ps
       against a 2 ps step and turned one chain over. reltol = 1e-4 still
       left 1.8 ps, because the race runs inside the chain after the last
       source corner.
     - High
     - Every transient keeps a step of at most 10 ps from each input edge
       until every storage node and output has settled, races included.
       Only quiet holds may take a longer step.
     - The timing runs of ``efmir lib`` step at 10 ps at most throughout.
       Each step lasts as long as a scan at an adaptive step finds the cell
       settling, with a margin, so no quiet hold is simulated at 10 ps. In the timing
       run every output and storage node must move less than 1% of the
       supply over the last tenth of each step, or the step is run again
       twice as long, and after two such runs the characterisation fails.
       The pulse-width runs step at 5 ps and end 3 ns after their own pulse.
       The mismatch decks step at 10 ps from the release to their read.
       ``tests/built/test_balance_search.py`` holds eight latch_x1
       instances at tt_025C_1v80 and ss_n55C_1v62 to the same decks at a
       2 ps step, within one bisection step. Every chain run steps at
       10 ps from the launch to its end, and ends early only where its race
       has parted or settled. ``tests/built/test_chain_runs.py`` holds eight
       two-stage chains at tt to the same decks at a 2 ps step within
       0.2 ps (bisected to 0.023 ps, so that the bins do not hide the
       difference), and holds the early ends to runs that all go to the
       full read.
   * - U3
     - Interpolating the balance from the storage nodes' difference at the
       bisection's 2.5 ns read: at tt the difference is already a sign
       (+1.803 V at -0.23 uA, -1.797 V at -0.22 uA), and at ss, -55 C it is
       graded only within 0.02 uA, narrower than the 0.25 uA final step, so
       the interpolation returns the midpoint.
     - Medium
     - Interpolate only from an early read while the difference is graded,
       and hold the result to the full bisection at all four corners.
     - An early read alone missed the balance by up to 0.77 uA at
       ss, -55 C, where the common mode still falls, so the early estimate
       only seeds a search of the bisection's own grid at the 2.5 ns read,
       which ends in the bin of the full bisection.
       ``tests/built/test_balance_search.py`` holds the search to the full
       8-step bisection on eight latch_x1 instances at all four corners,
       within one step. The sign-off benches gave the same bits and sigma as
       before (``runs/ci-budget.md``).
   * - U4
     - A sizing margin read as a voltage a fixed time after release is
       saturated for about 96% of instances at tt (0.6 ns), and tau spans
       0.04 to 0.9 ns over the sizing conditions, so the objective falls
       back to the hard count of R2.
     - Medium
     - A margin graded for every instance within 0.5 sigma of balance at
       every condition, shown on the nominal cell with injected currents.
     - The margin is the balance current itself, bisected to 0.0625 uA at
       each condition, so no read time enters it.
       ``tests/built/test_sizing_margin.py`` injects eleven currents across
       half a sigma into the nominal nandsr_x1 at ff and at ss, -55 C, the
       fastest and the slowest sizing conditions, and the balance follows
       each one for one within two bins, every point on a value of its own.
   * - U5
     - Budgets: an arbiter sample run with bisection is about 676 s (117
       core-minutes for one type, against 7 projected); the arbiter's
       resolution fit about 360 s a corner; sizing at 94 s a candidate
       takes 3.2 h (PSO) and 5.3 h (ABC) against 2 h and 4 h.
     - High
     - An arbiter type at most 12 core-minutes and its fit at most
       2 core-minutes a corner, by the step rule and the narrow bracket.
       Sizing on the four worst conditions screened at the initial sizing.
     - The arbiter's fit takes 17 to 46 s a corner, within its budget. The
       arbiter type is not: its 12 runs took 31 core-minutes
       (``runs/ci-budget.md``), 72% of it the response and skew decks at
       the corners, 22% the enrolments that each run away from tt makes
       again, and the rest the nominal chain. Most of a response run is
       spent while Q rises into its 40 fF load after the race has parted.
       ``efmir size`` screens the twenty conditions once at the initial
       sizing, searches on the four worst and scores the best over all twenty
       again, adding a worse condition and running again at most twice. The
       run reports in ``runs/size/`` give the sessions and time of the
       nandsr_x1 runs.

Fourth round: the layout offset of the latch types
--------------------------------------------------

A probe at this review found that latch_x1's lean toward Q = 1 was mostly
drawn in. With both outputs open the nominal extracted cell balanced at
-0.154 uA at tt (0.054 sigma), and four coupling capacitors made equal in a
copy of the netlist took it to +0.011 uA. A first fix of per-net coupling
limits was read by one reviewer with no part in it, who ran probes on edited
copies of the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - V1
     - Limits set at tt with no load. The Q load alone leaves the redrawn
       cell at 0.035 sigma at ff_n55C_1v98, and four differences inside the
       limits on the right node reach 0.057 sigma there.
     - Medium
     - The gate is the layout offset at every corner, at most 0.015 sigma.
     - ``efmir offset --all`` runs in CI after signoff. latch_x1 redrawn
       gives 0.0062 to 0.0066 sigma at the four corners and nandsr_x1 0.0078
       to 0.0129 (``runs/storage.md``). With the Q load the redrawn latch_x1
       is at 0.0014 to 0.041 sigma in the sign-off benches.
   * - V2
     - Couplings between two moving nets are never read. EN to tail_left
       (0.0048 fF) against EN to tail_right (0.0106 fF) gives 0.055 sigma at
       ff, -55 C with every storage-node coupling equal.
     - Medium
     - The diagnostic compares every capacitor with its mirror under the
       cell's map of mirrored nets.
     - ``efmir mirror`` and ``tests/test_mirror.py``. On the redrawn
       latch_x1 the two EN-to-foot couplings are equal (0.0186 fF each), and
       only EN to the nodes (0.0017 fF) and the rails to the nodes
       (0.0011 fF, both rails summed) still differ (``runs/mirror.md``).
   * - V3
     - Devices are not read, and LVS does not compare diffusion areas.
       0.02 um2 more on one pull-down's node side gives 0.055 sigma at
       ff, -55 C.
     - Medium
     - The diagnostic compares W, L, terminals, and ad plus as and pd plus
       ps per net. The gate catches the effect.
     - ``tests/test_mirror.py`` holds a case with 0.02 um2 more on the left
       pull-down's node side. The three drawn latch types have no device or
       diffusion difference.
   * - V4
     - Per-net limits fail nandsr_x1, whose foot couplings differ by
       0.011 fF but cancel to 0.008 to 0.013 sigma at the four corners.
     - Medium
     - The gate is the nominal balance with no load at every corner, and
       per-net differences only name the nets.
     - ``efmir offset`` passes nandsr_x1 at 0.0078 to 0.0129 sigma without a
       redraw. arbiter_x1's chain misses at 0.030 to 0.040 sigma, mostly from
       arbstage_x1's own path difference, and is a listed miss of the gate.
       The arbiter's own part is 0.005 to 0.007 sigma.
   * - V5
     - After the redraw the residual leans to Q = 0 at ss_n55C_1v62 and to
       Q = 1 elsewhere, so the residual-sign test fails whichever pull-down
       the fault widens.
     - Medium
     - The fault keeps widening MNXL. The sign test moves to the corners
       where the fault is caught, and the opposition at ss_n55C_1v62 is
       listed.
     - ``tests/built/test_residual_sign.py`` holds the lean toward Q = 1 at
       ss_125C_1v62 and ff_n55C_1v98. With the Q load the redrawn cell leans
       toward Q = 0 at ss_n55C_1v62 by 0.0024 uA, against the fault. On a
       copy with the fault the nominal offset with the Q load was 0.422 uA
       at ss_125C_1v62 and 0.917 uA at ff_n55C_1v98, 0.235 and 0.209 of the
       unfaulted cell's least sigma there and over the bound of 0.2, and
       0.197 at ss_n55C_1v62. signoff's faults check in the CI of commit
       fc0a424 caught it at 0.235 at ss_125C_1v62.

Faults found in the views
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - X1
     - arbiter_x1's Q and QN fall tables held only for equal loads.
     - High
     - Two inverters behind each filter keep pin loads off the storage
       nodes.
     - ``benches/checks/arbiter_split.py``, with the other output open and
       at 40 fF.
   * - X2
     - arbstage_x1's C specify delays were not the Liberty's, and its C to
       YB fall missed a chain's order.
     - Low
     - Specify takes the slower input edge; short runs from DC take the
       chain's order.
     - ``benches/checks/verilog_delays.py`` and
       ``benches/checks/arbstage_c.py``.
   * - X3
     - arbiter_x1's 0.5 fF transitions read 2 to 3 ps slow from a 10 ps
       step.
     - Low
     - A charge tolerance of 1e-18 C lets the step shorten on every edge.
     - ``benches/checks/arbiter_light_load.py`` at 2 ps, checked at 1 ps.
