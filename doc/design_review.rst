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
       The bench with one output at the largest Liberty load and the other
       open, at every spec corner, is not written yet and comes with the puf
       bench.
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
     - Not written yet. The re-score and its interval will be in the sizing
       issue's run report.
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
       decision to B and B falling hands it back. The datasheet is not
       written yet.
   * - R5
     - Sign-off takes its models from $SIGNOFF_HEADER, and a no-mismatch patch
       in the mc deck writer never reached a spec row. The fault went uncaught
       and CI failed on a clean tree.
     - High
     - Two faults replace it. The ``puf`` bench sets MC_MM_SWITCH=0 after the
       header, which fails spec uniqueness. The deck-writer patch is caught by
       an own test of ``efmir mc`` run by command.
     - Not written yet. The sign-off patch and its faults check come with the
       puf bench, and the test of ``efmir mc`` with the first mc issue.
   * - R6
     - A row with mismatch samples contains no nominal cell, so one row cannot
       give offset over sigma. The mean of 64 per-instance offsets has a
       standard error of 0.125 sigma against a bound of 0.2 sigma.
     - High
     - The nominal offset comes from a row without samples and sigma from a
       row with samples. A goal bounds the worst offset over the least sigma.
     - Not written yet. The spec rows and the goal come with the puf bench.
   * - R7
     - Deck cost grows with size. 512 cells took 103 s and 3.4 GB (0.82 MB a
       device), the planned deck of 25,000 devices would need 20 GB, and the
       grid at W = 32 would take at least 2.6 hours.
     - High
     - Every session is budgeted by device count, with at most 8,000 devices.
       Sign-off decks hold 64 cells, grid words are 8 bits, and every deck
       runs with the kit's spinit.
     - Not written yet. The budget table is measured in the first mc issue.
   * - R8
     - On a 2-core CI machine the plan needed about 360 core-minutes of
       ngspice, past the hard limit of 120 minutes.
     - High
     - Characterisation runs one session per cell and corner and steps with
       alterparam. The CI budget is set in core-minutes for 2 cores and
       measured under taskset before W, S and the sample counts are fixed.
     - Not written yet. The CI stage times come once the puf bench lands,
       together with a run under ``taskset -c 0,1``. The one-session
       characterisation comes with the Liberty characterisation step.
   * - R9
     - PSO scores 820 candidates and ABC 1,620, at about 22 to 60 s each. That
       is 45 to 90 minutes on 8 cores and 2.5 to 5 hours on 2, where 30
       minutes was planned. A 16-stage arbiter chain of 64 instances is a
       20 GB deck.
     - Medium
     - Sizing studies run outside CI with a stated time, and CI runs a smoke of
       4 particles by 2 epochs. An arbiter candidate is a chain of at most
       2,000 devices.
     - Not written yet. The simulation count and time will be in the sizing
       issue's run report.
   * - R10
     - With mirrored devices searched apart, two pull-downs one step apart are
       already 0.15 to 0.25 sigma off. A cell whose pull-downs differ by 1 um
       always gives the same value and scores 0 flips, the best objective,
       while it fails bias and uniqueness.
     - High
     - A mirrored pair of devices is one search variable.
     - Not written yet. The unit test that the search space has one variable
       per mirrored pair comes with the sizing issue.
   * - R11
     - All four sizing corners were ss or ff at 1.62 V. On 256 instances they
       gave 0, 0, 0 and 1 flips, while ff at 125 C and 1.98 V gave 6 and fs at
       -55 C and 1.98 V gave 4.
     - High
     - The sizing corners are tt, ss, ff, sf and fs, each at -55 and 125 C and
       at 1.62 and 1.98 V.
     - Not written yet. The flips at every corner will be listed in the sizing
       issue's run report.
   * - R12
     - One grid step of the offset fault moves the offset by 0.15 sigma at tt
       and 0.25 sigma at ss, -55 C. Placed on the side that cancels a residual
       of +0.10 sigma, it is never caught.
     - Medium
     - The patch widens the side that adds to the measured residual, and its
       build remakes layout and extraction. An own test fails if the residual
       changes sign.
     - Not written yet. The faults check and the residual-sign test come with
       the puf bench.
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
       for latch_x1's EN to Q). No single ss corner bounds every arc. The unit
       test with an arc just past the bound at each slow corner comes with the
       sizing issue.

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
       no matching and only proves that the cells route.
   * - S3
     - No view gives the evaluation time. Liberty describes only reset, so
       it has no arc from EN rising to Q, OpenSTA puts no limit on the path
       to the readout, and cells near balance may be captured unresolved.
     - High
     - Measure the worst-corner resolution time with the near-zero offsets
       included, publish it as the evaluate-to-output delay, constrain the
       array readout with it, and sample responses at that time in every
       bench.
     - Still open and listed under the Liberty row. The resolution run of
       latch_x1 on its extracted netlist, 64 instances under mismatch, gave
       a median of 176 ps and a slowest of 254 ps at tt, and a median of
       317 ps and a slowest of 1,689 ps at ss_n55C_1v62, five times the
       median.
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
     - Not built yet. The rule stands in the pending row of the puf bench.
       CI of this commit ran in 46 s on 8 cores without any bench.
