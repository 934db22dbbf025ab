# CI on two cores

CI must end within 60 minutes on a machine with two cores. The CI of commit d88f780 took 2,337 s under `taskset -c 0,1`, of which `efmir lib` took 1,330 s and signoff 673 s, and `runs/puf-benches.md` projected 82 minutes for eight cells. This report gives the cost of each kind of ngspice session before and after the changes of this round, the cost of `efmir lib` and of one sign-off bench sample, what moved in the Liberty, the CI times, and the projection to eight cells.

## Sessions

Each session was rerun alone on one thread by `benches/probes/session_profile.py`, which counts the transients and the time points that they kept. The before column is the characterisation of commit 90c3a0a. The after column is that of commit 8d452bb for timing and pulse, and that of commit 8ae4859 for the resolution fits. Other ngspice jobs shared the 8-core machine during both profiles (load 1 to 8), so the seconds carry their noise. The counts do not. After the change a cell's timing is one scan and one timing session for each run copy and a pulse session for each pulsed input; the rows give their sums.

| session | cell | corner | time points before | after | seconds before | after |
|---|---|---|---:|---:|---:|---:|
| timing | efmir_latch_x1 | tt_025C_1v80 | 75,500 | 43,607 | 40.8 | 12.4 |
| timing | efmir_nandsr_x1 | tt_025C_1v80 | 226,400 | 103,475 | 91.4 | 18.6 |
| timing | efmir_arbiter_x1 | tt_025C_1v80 | 226,400 | 85,336 | 88.4 | 14.7 |
| timing | efmir_arbstage_x1 | tt_025C_1v80 | 503,050 | 132,744 | 141.6 | 31.8 |
| pulse | efmir_nandsr_x1 | tt_025C_1v80 | 187,478 | 128,300 | 67.5 | 15.2 |
| pulse | efmir_arbiter_x1 | tt_025C_1v80 | 187,468 | 128,358 | 68.9 | 13.3 |
| resolution | efmir_latch_x1 | tt_025C_1v80 | 527,856 | 122,915 | 72.7 | 37.9 |
| resolution | efmir_nandsr_x1 | tt_025C_1v80 | 527,856 | 117,776 | 68.8 | 38.2 |
| timing | efmir_latch_x1 | ss_n55C_1v62 | 75,500 | 56,225 | 47.4 | 11.6 |
| timing | efmir_nandsr_x1 | ss_n55C_1v62 | 226,400 | 122,143 | 106.5 | 20.0 |
| timing | efmir_arbiter_x1 | ss_n55C_1v62 | 226,400 | 98,090 | 111.6 | 14.9 |
| timing | efmir_arbstage_x1 | ss_n55C_1v62 | 503,050 | 156,022 | 129.4 | 35.4 |
| pulse | efmir_nandsr_x1 | ss_n55C_1v62 | 187,289 | 132,290 | 54.8 | 17.9 |
| pulse | efmir_arbiter_x1 | ss_n55C_1v62 | 187,290 | 132,343 | 55.2 | 15.8 |
| resolution | efmir_latch_x1 | ss_n55C_1v62 | 527,856 | 339,907 | 57.1 | 89.6 |
| resolution | efmir_nandsr_x1 | ss_n55C_1v62 | 527,856 | 316,364 | 53.3 | 45.4 |

The seconds of the sessions before also held a model load of about 7 s each (9 s for timing, pulse and static), which the corner's section of the kit's library, included file by file, cuts to about 0.3 s. The resolution sessions after were profiled while a sign-off run used every core, which is why latch_x1's at ss_n55C_1v62 reads longer than before with a third fewer time points.

The cuts, in the order of their weight:

- A timing step lasts only as long as the cell needs to settle, found by a scan at an adaptive step, with a margin. The quiet hold of the old 10 ns steps was most of every timing run.
- Every run copy and every pulsed input has a session of its own, so a copy that has finished its short run is not solved through the long one.
- Every pulse-width run ends 3 ns after its own pulse, not after the widest.
- The model files are included, not loaded with `.lib`.
- The balance currents of the mismatch decks come from an early graded estimate and a short search of the bisection's own grid at the balance read, and the resolution fit takes only its nearest instances deeper and ends its runs off balance once they have settled.

## efmir lib

| run | cores | wall | core-minutes |
|---|---|---:|---:|
| CI of d88f780, before | `taskset -c 0,1`, `--jobs 2` | 1,330 s | 44 |
| the four cells' characterisation alone (static, timing, pulse), commit 8d452bb | `taskset -c 6,7`, two at a time | 238 s | 7.9 (473 s of sessions) |
| whole, resolution fits included, the run that wrote the views of commit 4e32c71 | `taskset -c 6,7`, `--jobs 2`, other jobs on the machine | 478 s | 13.4 (user time) |
| CI of commit e214e44 | `taskset -c 0,1`, `--jobs 2` | 440 s | 15.0 (899 s of sessions) |

In the CI run its sessions took 694 s for the characterisation of the four cells and 204 s for the eight resolution fits, so the target of 14 core-minutes was missed there by one. The same sessions took 473 s and 265 s in the two runs above, 12.3 core-minutes together. The machine's own speed varied that much between runs, and latch_x1's timing at ss_125C_1v62 took 11.2 s in one and 20.0 s in the CI with the same decks and no step run again.

## Sign-off bench sample run

One sample run of `puf_latch_x1` at tt_025C_1v80 took 37.5 s alone on one core before: its offset deck 26.9 s (161,280 time points), its response deck 7.7 s (30,720) and its nominal deck 2.0 s (9,040). The offset deck now gives each balance from an early graded estimate and a search of the 8-step bisection's own grid at the 2.5 ns read, which ends in the bin that the full bisection ends in.

| deck | time points before | after | seconds before | after |
|---|---:|---:|---:|---:|
| response | 30,720 | 30,720 | 7.7 | 7.2 |
| offset | 161,280 | 50,494 | 26.9 | 11.2 |
| nominal | 9,040 | 2,612 | 2.0 | 0.8 |

The decks after are those of `signoff sim signoff/efmir.toml puf_latch_x1 --corner tt_025C_1v80 --samples 2`, which ran both samples and the nominal run together on one core (`taskset -c 6`) in 39.4 s, so a sample run takes about 19 s. The same for `puf_nandsr_x1` took 34.2 s, about 16 s a sample run. In the whole sign-off run of commit 4e32c71 the 16 sample runs and 8 nominal runs gave the same bias, uniqueness and flips as `runs/puf-benches.md`, and the same sigma, offset and offset over sigma to the digits given there. The bench run outside signoff, with the kit's mismatch section and `.option seed` in place of signoff's header, printed the same figures to six digits with the code before and after in all 24 runs.

## Liberty against the committed views

Every delay and slew entry of the new Liberty lies within 1% or 1 ps of the committed one at all four corners (the largest is 0.56 of that limit, arbstage_x1's C to YB rise at the smallest slew and load at ss_125C_1v62). Leakage and the pulse widths are unchanged, and `efmir_resolution_ns` moved by at most 10 ps (nandsr_x1 at tt_025C_1v80, 4.09 to 4.10 ns, and at ss_n55C_1v62, 17.61 to 17.62 ns; latch_x1 at ss_n55C_1v62, 17.50 to 17.49 ns).

Energy and capacitance entries moved by more than 2% in three groups: the internal energy of nandsr_x1 and latch_x1 at the heaviest loads and slow corners, the EN fall capacitance of latch_x1 (about 4% at every corner), and the energy of edges that move no output, chiefly arbstage_x1's C rising. For each group, `benches/probes/timing_reference.py` simulated the point again with the same decks, every step 10 ns (30 ns at the heaviest loads) and a 1 ps maximum time step. The largest change of any entry is nandsr_x1's Q rise energy from S_N at ss_n55C_1v62, slew 0.6 ns and load 0.16 pF, from -0.27 fJ to 12.35 fJ, where the 1 ps run gives 12.35 fJ.

| cell | corner | entry (slew ns, load pF) | committed | new | 1 ps run | nearer |
|---|---|---|---:|---:|---:|---|
| nandsr_x1 | tt_025C_1v80 | QN rise energy from S_N (1.5, 0.16) | 11.84 fJ | 13.90 fJ | 13.81 fJ | new |
| nandsr_x1 | ss_125C_1v62 | QN rise energy from S_N (1.5, 0.16) | 0.53 fJ | 11.09 fJ | 10.98 fJ | new |
| nandsr_x1 | ss_n55C_1v62 | Q rise energy from S_N (0.6, 0.16) | -0.27 fJ | 12.35 fJ | 12.35 fJ | new |
| latch_x1 | ss_n55C_1v62 | Q fall energy from EN (1.5, 0.16) | 19.82 fJ | 16.22 fJ | 16.22 fJ | new |
| latch_x1 | tt_025C_1v80 | EN fall capacitance | 4.668 fF | 4.864 fF | 4.879 fF | new |
| latch_x1 | ss_n55C_1v62 | EN fall capacitance | 4.363 fF | 4.556 fF | 4.572 fF | new |
| arbstage_x1 | tt_025C_1v80 | C rise energy, no output moves (0.05) | 2.519 fJ | 2.683 fJ | 2.647 fJ | new |
| arbstage_x1 | ss_n55C_1v62 | C rise energy, no output moves (1.5) | 1.266 fJ | 1.377 fJ | 1.353 fJ | new |
| arbstage_x1 | ss_125C_1v62 | C rise energy, no output moves (0.01) | 3.302 fJ | 3.515 fJ | 3.398 fJ | committed |
| arbstage_x1 | ss_n55C_1v62 | YB rise energy from A (0.2, 0.04) | 3.693 fJ | 3.770 fJ | 3.730 fJ | about even (-1.0% and +1.1%) |
| arbiter_x1 | ss_125C_1v62 | B fall energy, no output moves (0.01) | 1.648 fJ | 1.675 fJ | 1.696 fJ | new |
| arbiter_x1 | ff_n55C_1v98 | B rise energy, no output moves (0.05) | -2.343 fJ | -2.328 fJ | -2.328 fJ | new |
| arbstage_x1 | ff_n55C_1v98 | C rise energy, no output moves (0.01) | 3.027 fJ | 3.277 fJ | 3.491 fJ | new, both low (13% and 6%) |
| arbstage_x1 | ff_n55C_1v98 | YA rise energy from B (0.05, 0.0005) | 4.341 fJ | 4.200 fJ | 4.210 fJ | new |

The committed energies at the heaviest loads were wrong where the old 10 ns step ended before the output had settled: the standing power read over its last nanosecond still held the load's charging current, and nine times it came off the energy. The committed capacitance of latch_x1's EN, and the energies of the edges that move no output, lost part of the first time step after the edge's breakpoint in ngspice's `integ` measure. The new energies are integrated by a current mirror of the supplies into a capacitor instead, whose charge ngspice keeps exactly over every time step. Two points are not right at the 10 ps step either way. At arbstage_x1's C rising at the smallest slew the new value is 3.4% above the 1 ps run at ss_125C_1v62, where the committed one is 2.8% below it, and 6% below it at ff_n55C_1v98, where the committed one is 13% below. At a 10 ps step the 17 ps input ramp of that point is resolved by two time points, and the energy of an edge that moves no output is a small difference of the inner nets' charges.

## CI

`bash .ci/run` on a clean clone with an empty HOME and `CI=true`, with a copy of the shared folder beside it for the lock, was green both times. Stage times in seconds:

| stage | d88f780, `taskset -c 0,1` | e214e44, `taskset -c 0,1` | 4e32c71, all 8 cores | afbdf50, `taskset -c 2,3` |
|---|---:|---:|---:|---:|
| venv | 8 | 8 | 7 | 9 |
| install | 11 | 9 | 9 | 10 |
| test | 6 | 7 | 5 | 7 |
| cells | 28 | 30 | 20 | 27 |
| built-tests | 36 | 61 | 61 | 163 |
| lib | 1,330 | 440 | 132 | 443 |
| second | 25 | 32 | 26 | 90 |
| reference | 99 | 79 | 45 | 67 |
| block | 121 | 134 | 134 | 125 |
| signoff | 673 | 544 | 273 | 1,519 |
| whole CI | 2,337 | 1,344 | 712 | 2,460 |

The run on 8 cores had no shared folder beside it, so its lock item was not applicable. Both ended SIGNOFF OPEN on the pending rows alone, with lock (on two cores), rebuilt, liberty, routed and faults (5 of 5) passing. Under `taskset -c 0,1` signoff's spec took 285 s beside logic (151 s) and arcs (254 s), and the faults 257 s. built-tests gained the balance search's 17 tests (about 60 s). The commits after e214e44 change comments and documents only.

Commit afbdf50 adds the arbiter's chain bench. Its CI ran on a clean clone with an empty HOME, `CI=true` and a copy of the shared folder beside it, under `taskset -c 2,3` while other jobs used the other cores, and was green in 2,460 s (41 minutes), SIGNOFF OPEN on the pending rows alone with lock, rebuilt, liberty, routed and faults (5 of 5) passing. signoff's spec took 1,229 s beside logic (150 s) and arcs (282 s), and the faults 289 s. built-tests gained the chain runs against a 2 ps step and against full reads (about 100 s) and the chain study of `efmir mc` (about 15 s), `second` the chain's skew sigma (66 s of chains and 25 s of lone stages and arbiter, about 70 s on two cores), and `lib` the four fits of arbiter_x1 (17 to 46 s each).

Commit fc0a424 redraws latch_x1 and adds the layout-offset gate (`efmir offset --all`, after signoff). Its CI ran on a clean clone under `taskset -c 0,1` while two sizing studies kept the other six cores busy, and was green in 2,881 s (48 minutes): venv 8, install 10, test 7, cells 29, built-tests 199, lib 528, second 115, reference 76, block 126, signoff 1,724 and offset 59 s. signoff ended OPEN on the pending rows alone, with faults 5 of 5. The CI of commit aa5b338, with the other cores quieter, took 2,263 s, and every stage of this run was 10 to 33% slower than there, signoff's spec the most (1,418 against 1,031 s), so the shared machine rather than the change explains most of the difference. The gate itself took 59 s on two cores, most of it the arbiter's chain at ss_n55C_1v62 (41 s).

Commit 0927a8b adds `efmir size` and its tests. Its CI ran the same way, again while the sizing studies used the other six cores, and was green in 3,038 s (51 minutes): venv 10, install 18, test 11, cells 37, built-tests 562, lib 504, second 106, reference 77, block 134, signoff 1,540 and offset 39 s, with faults 5 of 5. built-tests grew by about 360 s. Of that, the short PSO and ABC runs of `tests/built/test_size_runs.py` took 286 s together when run alone under `taskset -c 0,1` on the same loaded machine, and drawing every cell at its lower and upper bounds takes about a minute more. Each short run scores the twenty conditions twice and its candidates' arcs, so its cost is set by the sessions, not by the 8 instances.

Commit 400ffab gives arbiter_x1 two inverters behind each filter, adds three second simulations (the arbiter's falling arcs under an unequal load split, arbstage_x1's C arcs in a chain's order, and the specify delays against the tt Liberty) and four short runs to arbstage_x1's characterisation. Its CI ran on a clean clone under `taskset -c 0,1`, with the other six cores idle but for one `make second` of about three minutes, and was green in 3,268 s (54 minutes): venv and install 26, test 14, cells 35, built-tests 564, lib 603, second 259, reference 76, block 118, signoff 1,515 and offset 58 s. signoff ended OPEN on the pending rows alone, with faults 5 of 5; its spec took 1,280 s beside logic (159 s) and arcs (421 s), and the faults 233 s. `second` grew by about 140 s: the split bench takes about 94 s and the arbstage_x1 bench about 45 s on two cores.

Commit 9a735c5 sets the charge tolerance and truncation-error factor of the timing runs and adds arbiter_x1's light-load bench to `second`. Its CI ran on a clean clone under `taskset -c 0,1` with the other six cores idle, and was green in 1,670 s (28 minutes): venv 4, install 8, test 4, cells 16, built-tests 286, lib 353, second 209, reference 22, block 63, signoff 676 and offset 29 s. signoff ended OPEN on the pending rows alone, with faults 5 of 5; its spec took 541 s beside logic (60 s) and arcs (96 s), and the faults 134 s. The CI of commit dc27250, run the same way the day before, took 2,974 s, with built-tests 548, lib 598 and signoff 1,337 s. Neither built-tests nor signoff changed between the two, so the machine ran about twice as fast this time, and the cost of the change is taken from the runs on six cores in `runs/time-step.md` instead: `efmir lib` 28% longer, the split bench 33% and the arbstage_x1 bench 46%, and the light-load bench new at about 80 core-seconds. At the speed of that day this estimates the CI at about 3,200 s (53 minutes): lib about 170 s longer and `second` about 60 s.

## Eight cells

Four cells are still to come: latch_x2 (a latch type like latch_x1), norsr_x1 (an SR latch like nandsr_x1), arbiter_x2 (like arbiter_x1) and rbit_x1 (latch_x1 with trim inputs, taken here at twice latch_x1's characterisation). Each item below is the CI run's figure on two cores, scaled by cell kind.

| item | now, s | eight cells, s | basis |
|---|---:|---:|---|
| install, tests, cells, built-tests | 107 | 170 | cells and tests twice |
| characterisation | 694 core-s, 347 wall | 1,306 core-s, 653 wall | latch_x1 78, nandsr_x1 192, arbstage_x1 209 and arbiter_x1 186 core-s at four corners, rbit_x1 at 156 |
| resolution fits | 204 core-s, 102 wall | 720 core-s, 360 wall | five latch types at 26 core-s a corner, and two arbiter types at the same, which no fit has shown yet |
| second, reference, block | 245 | 360 | three more reference cells of about 12 s each, and core32 with every cell |
| signoff but spec and faults | 260 | 500 | logic and arcs grow with the cells |
| puf benches | 285 | 1,150 | 143 s a latch type on two cores (five types), and 143 s an arbiter type as the same guess (the chain bench since measured: see below) |
| faults | 257 | 260 | the same five faults |
| whole | 1,344 | about 3,450 (58 minutes) | |

Eight cells project to about 58 minutes on two cores, 8 past the target of 50 and just inside the limit of CI. The arbiter benches and fits are guesses, and the plan's caps for them (12 core-minutes a type, 2 core-minutes a fit at each corner) would add another 18 minutes. The next cuts must come from the puf benches, whose response decks at ss_n55C_1v62 read 18 ns after the release, from the resolution fit at ss_n55C_1v62 (36 to 49 s, most of it the 18-step fine bisection read at 12 ns), and from arbstage_x1's timing, the largest characterisation session.

## The arbiter's chain bench

`puf_arbiter_x1` simulates 64 chains of two arbstage_x1 and an arbiter_x1 a sample, each under four challenges at the corner and at enrolment, and bisects the balancing skew of one challenge a chain. One response run at tt is 339 time points, 861 Newton iterations and about 0.2 s of transient for the 60 devices of the chain, three quarters of it in loading the device models, and a reset for each chain's seed costs about 0.13 s more. `runs/puf-benches.md` gives each run's time: 132 to 143 s for a sample run at tt, 243 to 260 s at ss_125C_1v62, 343 to 368 s at ss_n55C_1v62 and 165 to 171 s at ff_n55C_1v98, and 6 to 15 s for a nominal run, 1,858 s or 31 core-minutes for the 12 runs of the type, against the plan's budget of 12. In the CI of afbdf50 the bench took about 930 s of the spec's 1,229 s on two cores.

| part | share | what would cut it |
|---|---:|---|
| responses and skews at the corner | 72% | a response run lasts until Q has risen into its 40 fF load, 2.2 ns after the arrival at tt and 3.6 to 4.2 ns at ss_n55C_1v62, while the race parts within 0.3 and 1.2 ns. At least 448 bisection runs a sample |
| enrolment away from tt | 22% | each of the three sample runs away from tt makes the same enrolment of its sample again. Reading it once a sample would save about 4.5 core-minutes |
| nominal chain in each sample run | 4% | the nominal run at the same corner bisects the same chain. About 1.3 core-minutes |
| nominal runs | 2% | |

Every run steps at 10 ps from the launch. Without the early ends a response run at ss_n55C_1v62 would last 14.1 ns past the arrival instead of 6.8, and every bisection run 10.3 ns instead of 3.0. The resolution fits of arbiter_x1 take 17 to 46 s a corner, inside their budget of 2 core-minutes.

### Eight cells again

With the chain bench measured, the two arbiter types take about 62 core-minutes of benches, not 14. On two cores that is 31 minutes of the spec, and eight cells project to about 83 minutes of CI: install, tests, cells and built-tests 300 s, `efmir lib` 950 s, second, reference and block 380 s, logic and arcs 500 s, the puf benches of five latch types 715 s and of two arbiter types 1,860 s, and the faults 290 s. CI with eight cells therefore needs about 46 core-minutes cut before the last four cells come in, as much as three quarters of the two arbiter benches.

