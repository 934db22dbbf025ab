# PUF figures of latch_x1, nandsr_x1 and arbiter_x1

The runs of nandsr_x1 used the netlists that `signoff extract` wrote from the layouts of the commit that adds this file, and the Liberty that `efmir lib` wrote from them. latch_x1 was redrawn at commit 90dd3f7, and its rows are from that layout and its Liberty. Balance currents are in uA, drawn out of the left storage node and pushed into the right one.

## Sign-off benches

Each row is two samples of 64 single-bit instances (seeds 1 to 64 and 65 to 128) and a nominal run, from `signoff run signoff/efmir.toml --only spec,goals` under `taskset -c 0,1`. The CI run of commit d578854 printed the same figures. The latch_x1 rows are from `signoff run signoff/efmir.toml --only spec` on commit 90dd3f7, and the nandsr_x1 rows from the same run on its PSO sizes (`runs/sizing.md`), both on eight cores. Before those sizes nandsr_x1 gave bias 0.438 to 0.516, flips 0 to 0.062 (4 of 64 at both ss corners in sample 2), sigma 1.05 to 2.97 uA and offset_in_sigma up to 0.066. Q carries 0.16 pF and QB or QN is open, and both outputs are read at the corner's `efmir_resolution_ns` after the release.

| cell | corner | bias | uniqueness | flips | sigma uA | offset_in_sigma | offset uA | efmir_resolution_ns |
|---|---|---|---|---|---|---|---|---|
| latch_x1 | tt_025C_1v80 | 0.578 / 0.609 | 0.496 / 0.484 | 0.000 / 0.000 | 2.86 / 3.10 | 0.028 / 0.026 | 0.081 | 4.27 |
| latch_x1 | ss_125C_1v62 | 0.547 / 0.656 | 0.496 / 0.484 | 0.062 / 0.047 | 1.80 / 1.92 | 0.027 / 0.025 | 0.048 | 5.73 |
| latch_x1 | ss_n55C_1v62 | 0.578 / 0.609 | 0.496 / 0.484 | 0.031 / 0.031 | 1.60 / 1.74 | 0.0015 / 0.0014 | 0.0024 | 17.26 |
| latch_x1 | ff_n55C_1v98 | 0.547 / 0.578 | 0.496 / 0.484 | 0.031 / 0.062 | 4.37 / 4.78 | 0.041 / 0.037 | 0.177 | 3.14 |
| nandsr_x1 | tt_025C_1v80 | 0.516 / 0.500 | 0.507 / 0.508 | 0.000 / 0.000 | 2.31 / 2.35 | 0.038 / 0.038 | 0.088 | 4.12 |
| nandsr_x1 | ss_125C_1v62 | 0.500 / 0.500 | 0.507 / 0.508 | 0.078 / 0.000 | 1.44 / 1.46 | 0.039 / 0.038 | 0.056 | 5.56 |
| nandsr_x1 | ss_n55C_1v62 | 0.469 / 0.438 | 0.507 / 0.508 | 0.016 / 0.062 | 1.09 / 1.05 | below 0.001 | below 0.00098 (one step) | 17.61 |
| nandsr_x1 | ss_n55C_1v62 | 0.484 / 0.500 | 0.507 / 0.508 | 0.062 / 0.000 | 1.32 / 1.33 | 0.0041 / 0.0040 | 0.0054 | 16.85 |

Uniqueness is taken at enrolment, so it is the same at every corner of a sample. With one bit an instance it is close to 2b(1 - b) for a bias b, and the study figure comes from `efmir mc` below.

nandsr_x1's nominal balance at ss_n55C_1v62 ends the 16-step bisection in the bin from 0 to 0.00098 uA, so it is below one step and is given as such here and in the summary of `efmir mc`. The bench prints the bin's middle (0.0005 uA), because signoff judges a number.

The misses of the specification:

- latch_x1 bias lies above 0.6 in three of eight samples (0.609 to 0.656), all of them sample 2. With the Q load its nominal cell leans by at most 0.041 sigma (toward Q = 1 at three corners), which moves the expected bias by under 0.02, and 64 bits spread the fraction by 0.06. Seeds 65 to 128 happen to give 37 to 42 ones. `efmir mc` on 512 cells gives 0.498 and 0.516.
- latch_x1 flips reach 0.0625 (4 of 64) at ss_125C_1v62 in sample 1 and at ff_n55C_1v98 in sample 2, and nandsr_x1 flips reach 0.078 (5 of 64) at ss_125C_1v62 and 0.062 at ss_n55C_1v62 in sample 1, and none in sample 2. On 512 cells `efmir mc` gives 0.023 to 0.037, all below the 0.05 bound, but the nandsr_x1 studies ran before its PSO sizes and were not run again after them.
The goal latch_x1_offset_sigma, the worst nominal offset over the least sigma, is 0.111 (0.177 uA at ff_n55C_1v98 over 1.598 uA at ss_n55C_1v62) and is met. nandsr_x1 gives 0.142 (0.187 uA over 1.322 uA) with its PSO sizes, 0.178 before them, and meets it too.

### latch_x1 before the redraw

The layout of commit aa5b338 ran EN between the two storage-node lines and leaned the cell toward Q = 1 by 0.05 sigma with both outputs open (`runs/storage.md`). Its bench figures, from the CI run of commit d578854 on the same layout:

| corner | bias | flips | sigma uA | offset_in_sigma | offset uA |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.578 / 0.641 | 0.000 / 0.000 | 2.84 / 3.09 | 0.079 / 0.073 | 0.225 |
| ss_125C_1v62 | 0.578 / 0.672 | 0.031 / 0.031 | 1.79 / 1.92 | 0.080 / 0.075 | 0.144 |
| ss_n55C_1v62 | 0.578 / 0.656 | 0.031 / 0.047 | 1.63 / 1.72 | 0.046 / 0.043 | 0.075 |
| ff_n55C_1v98 | 0.594 / 0.609 | 0.047 / 0.062 | 4.38 / 4.78 | 0.088 / 0.081 | 0.386 |

The redraw cut offset_in_sigma to at most 0.041 and the nominal offset to 0.002 to 0.177 uA. Sigma moved by under 2%. Bias fell by 0.016 to 0.047 in six samples and did not move in two. The flips moved by one or two of 64 bits, up at ss_125C_1v62 and down at ss_n55C_1v62 in sample 2 and ff_n55C_1v98 in sample 1.

## efmir mc, 64 words of 8 bits

`efmir mc CELL --corner P --temp T --vdd V --instances 64 --word 8 --extracted`, seeds 1 to 64, eight studies at once on an 8-core machine. Intervals are 95%: Wilson for bias and flips (512 bits), a jackknife over the 64 instances for uniqueness, and the spread of a sample sigma over 512 balance currents for offset over sigma. Every response agreed with the sign of its balance current.

| cell | corner | bias | flips | uniqueness | offset over sigma | sigma uA | resolution ns | time s |
|---|---|---|---|---|---|---|---|---|
| latch_x1 | tt_025C_1v80 | 0.531 (0.488 to 0.574) | 0.000 (0 to 0.007) | 0.490 (0.474 to 0.506) | 0.072 (0.068 to 0.077) | 3.11 | 4.15 | 324 |
| latch_x1 | ss_125C_1v62 | 0.527 (0.484 to 0.570) | 0.043 (0.029 to 0.064) | 0.490 (0.474 to 0.506) | 0.073 (0.069 to 0.078) | 1.97 | 5.65 | 448 |
| latch_x1 | ss_n55C_1v62 | 0.512 (0.469 to 0.555) | 0.027 (0.016 to 0.045) | 0.490 (0.474 to 0.506) | 0.042 (0.040 to 0.045) | 1.77 | 17.50 | 531 |
| latch_x1 | ff_n55C_1v98 | 0.535 (0.492 to 0.578) | 0.031 (0.019 to 0.050) | 0.490 (0.474 to 0.506) | 0.082 (0.077 to 0.086) | 4.74 | 3.08 | 413 |
| latch_x1, redrawn | ss_n55C_1v62 | 0.498 (0.455 to 0.541) | 0.023 (0.014 to 0.041) | 0.493 (0.478 to 0.508) | 0.0014 (0.0013 to 0.0015) | 1.76 | 17.26 | 660 |
| latch_x1, redrawn | ff_n55C_1v98 | 0.516 (0.472 to 0.559) | 0.025 (0.015 to 0.043) | 0.493 (0.478 to 0.508) | 0.038 (0.035 to 0.040) | 4.73 | 3.14 | 448 |
| nandsr_x1 | tt_025C_1v80 | 0.496 (0.453 to 0.539) | 0.000 (0 to 0.007) | 0.499 (0.487 to 0.510) | 0.051 (0.048 to 0.054) | 1.79 | 4.09 | 297 |
| nandsr_x1 | ss_125C_1v62 | 0.498 (0.455 to 0.541) | 0.037 (0.024 to 0.057) | 0.499 (0.487 to 0.510) | 0.051 (0.048 to 0.054) | 1.15 | 5.49 | 394 |
| nandsr_x1 | ss_n55C_1v62 | 0.482 (0.439 to 0.526) | 0.033 (0.021 to 0.053) | 0.499 (0.487 to 0.510) | below 0.001 | 1.03 | 17.61 | 494 |
| nandsr_x1 | ff_n55C_1v98 | 0.506 (0.463 to 0.549) | 0.029 (0.018 to 0.048) | 0.499 (0.487 to 0.510) | 0.068 (0.063 to 0.072) | 2.77 | 3.04 | 396 |

The rows of latch_x1 redrawn are from commit 90dd3f7, two studies at once beside a signoff run on the same eight cores. The other rows are from earlier commits, those of latch_x1 from the layout before the redraw. Each study fits its own resolution time at the condition and at enrolment and reads there, so its column agrees with the Liberty attribute to the rounding. The largest resident set that `/usr/bin/time` reported for a study was 107 MB.

## Resolution time

The fit of `efmir lib` at each corner, from `build/lib/resolution.json`, with the attribute as the Liberty holds it (rounded up to 10 ps). tau and t0 are those of the slowest of the eight lines, and the settling is the slowest from the storage nodes parting by half a supply to both outputs at their final levels.

| cell | corner | sigma uA | t0 ns | tau ns | settling ns | efmir_resolution_ns |
|---|---|---|---|---|---|---|
| latch_x1 | tt_025C_1v80 | 2.85 | 0.233 | 0.076 | 2.97 | 4.15 |
| latch_x1 | ss_125C_1v62 | 1.80 | 0.302 | 0.124 | 3.73 | 5.65 |
| latch_x1 | ss_n55C_1v62 | 1.62 | 0.901 | 0.883 | 5.03 | 17.50 |
| latch_x1 | ff_n55C_1v98 | 4.37 | 0.177 | 0.041 | 2.40 | 3.08 |
| nandsr_x1 | tt_025C_1v80 | 1.87 | 0.198 | 0.066 | 3.04 | 4.09 |
| nandsr_x1 | ss_125C_1v62 | 1.23 | 0.233 | 0.107 | 3.83 | 5.49 |
| nandsr_x1 | ss_n55C_1v62 | 1.09 | -1.851 | 1.051 | 5.27 | 17.61 |
| nandsr_x1 | ff_n55C_1v98 | 2.85 | 0.142 | 0.037 | 2.42 | 3.04 |

At ss, -55 C the pair sits at its metastable point for a long time, and the eight lines there have tau from 0.48 to 1.11 ns (latch_x1) and from 0.58 to 1.05 ns (nandsr_x1). Elsewhere they agree within 15%. A fit over the natural offsets of 64 instances gave 0.23 ns and 8.7 ns for latch_x1, and one sign-off instance of 128 (seed 83, 4e-5 uA from balance, tau 1.19 ns) was still unresolved at that time. The slowest line of eight sets the attribute now, and seed 83 parts at 9.9 ns and reads at 14.4 ns, inside 17.50 ns. A larger sample can still find a slower line.

At tt the fitted tau of latch_x1 (75.6 ps) was held against a second simulation of the nominal cell 1e-1 to 1e-4 sigma off balance (`benches/checks/resolution_tau.py`), and its sigma against a hand calculation from the kit's Vth sigma and each device's transconductance at the metastable point (`benches/checks/offset_sigma.py`). Both run in `make second`, and CI prints their ratios.

## Time on two cores

`signoff run signoff/efmir.toml --only spec,goals` under `taskset -c 0,1` ran both benches (8 sample runs and 4 nominal runs each) in 351 s of wall time. Each run's time, with two runs sharing the two cores:

| bench | nominal runs | sample runs at tt | sample runs away from tt | all runs |
|---|---|---|---|---|
| puf_latch_x1 | 2 s | 33 s | 40 to 56 s | 357 s |
| puf_nandsr_x1 | 2 s | 32 to 33 s | 36 to 54 s | 336 s |

Of a sample run away from tt, the offset deck (64 bisections of 8 steps) takes 21 to 28 s, the response deck 6 to 20 s (longest at ss, -55 C, where it runs 18 ns) and the enrolment deck 6 to 7 s. The offset deck of 64 instances at ss, -55 C took 24 s alone on one core, and 34 s with 12 steps.

In the CI run of commit d578854 under `taskset -c 0,1` (2,406 s in all), `efmir lib` took 1,316 s with the eight resolution sessions at 51 to 86 s each, and signoff took 811 s, of which spec took 407 s beside logic and arcs and the five faults 402 s. The faults check caught all five: latch_offset with latch_x1_offset_in_sigma at 0.175 to 0.292 (six of eight samples past 0.2), no_mismatch_response with latch_x1_uniqueness at 0 in all eight, the two own tests by their failures, and arbstage_pins in LVS.

### Projected to eight cells

Everything below runs two sessions at a time on two cores, so a core-minute of work is half a minute of CI.

| item | core-minutes | basis |
|---|---|---|
| puf benches of five latch types | 29 | 5.8 each, as measured |
| puf benches of three arbiter types | 21 | 7 each, estimated, because the chain bench is not written |
| faults of the puf benches | 12 | the offset fault reruns latch_x1_offset_in_sigma and the no-mismatch fault latch_x1_uniqueness, about 6 each with the offset fault's build; the two by command take under a minute |
| resolution fits of five latch types | 22 | 4.3 each, from the CI run |
| characterisation of eight cells | 68 | twice the 34 measured for four cells under `taskset -c 0,1` before the fits |
| total | 152 | 76 minutes on two cores |

The rest of CI (install, tests, cells, block, reference, `make second` and signoff's other checks) took about 6 minutes of wall time on two cores in the last such run, so eight cells project to about 82 minutes, 22 past the limit of 60. The benches and their faults (62 core-minutes) are about at their budget of 60, and characterisation (90 with the fits) is far past its 25. The timing sessions are most of it (75 to 143 s a corner for the SR and arbiter cells on two cores), so they are where the next cut must come from.

## arbiter_x1 chains

An arbiter bit is a chain of arbstage_x1 stages ahead of an arbiter_x1, whose Q carries 40 fF and whose QN is open. Offsets and sigma are launch skews in ps: the delay of the launch edge that reaches the arbiter's B input at which the race ties. Sigma is taken over the first challenge of every chain (both C low), and the nominal offset is the largest balancing skew of the nominal chain over all challenges. The netlists are those that `signoff extract` wrote from the layouts of commit a8d8dfa, with its Liberty. The last part, under "With output buffers", is of the arbiter_x1 that has two inverters behind each filter; the parts before it are of the cell before that change.

### Sign-off bench

`signoff sim signoff/efmir.toml puf_arbiter_x1 --samples 2 -j 5` on commit a8d8dfa: two samples of 64 chains of two stages under all four challenges (seeds 1 to 64 and 65 to 128) and a nominal run at each corner, five runs at a time on five cores. Every response was read once both outputs had settled, before `efmir_resolution_ns` after the later arrival, and every response agreed with the sign of its chain's balancing skew.

| corner | bias | uniqueness | flips | sigma ps | offset_in_sigma | offset ps | efmir_resolution_ns |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.539 / 0.512 | 0.503 / 0.504 | 0 / 0 | 12.79 / 12.42 | 0.037 / 0.039 | 0.479 | 3.18 |
| ss_125C_1v62 | 0.539 / 0.500 | 0.503 / 0.504 | 0.047 / 0.020 | 23.65 / 22.83 | 0.032 / 0.033 | 0.756 | 4.43 |
| ss_n55C_1v62 | 0.543 / 0.523 | 0.503 / 0.504 | 0.051 / 0.090 | 24.05 / 22.14 | 0.035 / 0.039 | 0.853 | 14.08 |
| ff_n55C_1v98 | 0.535 / 0.516 | 0.503 / 0.504 | 0.043 / 0.035 | 7.52 / 7.42 | 0.049 / 0.050 | 0.370 | 2.25 |

The nominal chain balances at +0.48, +0.46, -0.26 and -0.23 ps under its four challenges at tt, and at +0.85, +0.83, -0.41 and -0.57 ps at ss_n55C_1v62, in the order 00, 10, 01, 11 of the two stages' C. Its sign follows the second stage, positive where that passes and negative where it crosses. The goal arbiter_x1_offset_sigma is 0.115: the worst nominal offset (0.853 ps at ss_n55C_1v62) over the least sigma (7.42 ps at ff_n55C_1v98).

The flips at ss_n55C_1v62 miss the bound of 0.05 in both samples (13 and 23 of 256). They are listed in `signoff/pending`. The other six samples give 0 to 0.047.

The arrival difference at the arbiter's inputs, where each bisection starts, missed the balancing skew by 4.0 to 4.1 ps rms at tt, 6.8 to 7.2 ps at the slow corners and 2.5 ps at ff, and by up to 17.0 ps. At each slow corner one bisection of 64 ended in an end bin and was run again half a bracket out. Two chains of sample 2 at ss_n55C_1v62 (seeds 92 and 118) balance within a bin of 12 ps below their arrival difference, on the edge of their first bracket; a probe of seed 92 at fixed skews gave B at 52.1 ps and A at 53.0 ps. A sigma taken from the arrival differences would be 1% to 16% high, and their signs differ from those of the balances in 3 to 16 chains of 64.

### efmir mc, 64 chains of four stages under 8 challenges

`efmir mc arbiter_x1 --corner P --temp T --vdd V --instances 64 --extracted` on commit 2a9d356, seeds 1 to 64, the challenges drawn from seed 7 (C of the first stage first: 1010 0010 0001 1000 0100 0011 1111 1100), one study a core. Intervals are 95% as for the latch types. Every response agreed with the sign of its balancing skew.

| corner | bias | flips | uniqueness | offset over sigma | sigma ps | offset ps | resolution ns | time s |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.516 (0.472 to 0.559) | 0.000 (0 to 0.007) | 0.502 (0.492 to 0.512) | 0.051 (0.042 to 0.059) | 21.88 | +1.106 | 3.18 | 533 |
| ss_125C_1v62 | 0.523 (0.480 to 0.566) | 0.074 (0.055 to 0.100) | 0.502 (0.492 to 0.512) | 0.041 (0.034 to 0.048) | 41.63 | +1.698 | 4.43 | 932 |
| ss_n55C_1v62 | 0.551 (0.508 to 0.593) | 0.070 (0.051 to 0.096) | 0.502 (0.492 to 0.512) | 0.054 (0.045 to 0.064) | 42.28 | +2.300 | 14.08 | 1,356 |
| ff_n55C_1v98 | 0.516 (0.472 to 0.559) | 0.031 (0.019 to 0.050) | 0.502 (0.492 to 0.512) | 0.054 (0.045 to 0.064) | 12.59 | +0.683 | 2.25 | 799 |

Each study fits the arbiter's resolution time at the condition and at enrolment from seeds 64001 to 64064, and reads there after the later arrival. No response needed its full read.

At the slow corners the four-stage chains flip 7.4% (ss_125C_1v62) and 7.0% (ss_n55C_1v62) of their 512 bits, and the lower ends of both intervals lie above the bound of 0.05. The two-stage chains of the bench flip 2.0% to 9.0% there, on 256 bits a sample. A study took 9 to 23 minutes on one core, against the study budget of 4 minutes: the chains at the condition 388 to 916 s, the enrolment 300 to 342 s, and the fits and the nominal chain the rest.

### Resolution time

The fit of `efmir lib` at each corner, from `build/lib/resolution.json`, with the attribute as each Liberty holds it. The arbiter is fitted as a latch type, with A and B rising together and the balance current between its storage nodes, on seeds 64001 to 64064.

| corner | sigma uA | t0 ns | tau ns | settling ns | efmir_resolution_ns |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.86 | 0.201 | 0.063 | 2.16 | 3.18 |
| ss_125C_1v62 | 1.22 | 0.265 | 0.101 | 2.80 | 4.43 |
| ss_n55C_1v62 | 1.11 | -1.495 | 0.875 | 3.78 | 14.08 |
| ff_n55C_1v98 | 2.87 | 0.145 | 0.035 | 1.66 | 2.25 |

In a probe of 24 chains of sample 1 under all four challenges, run to the full read, the arbiter's storage nodes parted by half a supply within 0.30 ns of the later arrival at tt and within 1.20 ns at ss_n55C_1v62. Both outputs were at their final levels 0.2 to 0.5 ns after the later arrival where QN rose (tt) and 2.1 to 2.5 ns where Q rose into its 40 fF, and 0.3 to 1.5 ns and 3.6 to 4.2 ns at ss_n55C_1v62. The first end of a response run (2.65 ns after the later arrival at tt, 6.83 ns at ss_n55C_1v62) covered all of them.

### Time

Each run of the `signoff sim` above, five at a time on five cores, in seconds:

| corner | nominal run | sample run: nominal chain | responses and skews | enrolment | whole sample run |
|---|---|---|---|---|---|
| tt_025C_1v80 | 5.6 | 6.3 / 5.3 | 137.1 / 126.5 | none | 143 / 132 |
| ss_125C_1v62 | 5.9 | 8.6 / 8.0 | 182.8 / 169.0 | 68.2 / 65.5 | 260 / 243 |
| ss_n55C_1v62 | 14.7 | 15.3 / 20.8 | 264.1 / 268.5 | 63.6 / 78.4 | 343 / 368 |
| ff_n55C_1v98 | 7.2 | 7.6 / 4.6 | 102.2 / 94.4 | 61.2 / 65.5 | 171 / 165 |

The 12 runs took 1,858 s, 31 core-minutes, against the budget of 12 for an arbiter type. On two cores (`taskset -c 2,3` for tt and `taskset -c 0,1` for ss_n55C_1v62, two sample runs at a time, on commit 8b04dee) a sample run took 128 and 135 s at tt, and 411 s at ss_n55C_1v62, where the second sample stopped on the bracket edge that commit 2a9d356 mends. The resolution fits of the arbiter took 17 to 46 s a corner, inside their budget of 2 core-minutes.

One response run at tt takes about 0.2 s of transient (339 time points and 861 Newton iterations for the 60 devices of the chain, three quarters of it in loading the device models). Of a sample run, 72% goes to the responses and skews at the corner (256 response runs and at least 448 bisection runs), 22% to the enrolment, which each of the three sample runs away from tt of a sample makes again on the same seeds, and the rest to the nominal chain, which each sample run also bisects again. Reading the enrolment once for each sample and the nominal chain once for each corner would save about 6 of the 31 core-minutes.

### With output buffers

The same benches on the layouts of the commit that gives arbiter_x1 two inverters behind each filter (arbstage_x1 unchanged), with its Liberty. The sign-off bench is `signoff run signoff/efmir.toml --only spec` on four cores.

| corner | bias | uniqueness | flips | sigma ps | offset_in_sigma | offset ps | efmir_resolution_ns |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.496 / 0.535 | 0.508 / 0.503 | 0 / 0 | 12.03 / 12.53 | 0.040 / 0.038 | 0.479 | 2.06 |
| ss_125C_1v62 | 0.480 / 0.527 | 0.508 / 0.503 | 0.039 / 0.047 | 22.47 / 23.10 | 0.034 / 0.033 | 0.755 | 2.85 |
| ss_n55C_1v62 | 0.523 / 0.555 | 0.508 / 0.503 | 0.066 / 0.105 | 22.94 / 22.60 | 0.037 / 0.038 | 0.850 | 13.61 |
| ff_n55C_1v98 | 0.496 / 0.543 | 0.508 / 0.503 | 0.070 / 0.031 | 7.01 / 7.46 | 0.053 / 0.050 | 0.370 | 1.36 |

The cell has 20 devices where it had 12, so every chain draws a new mismatch sample for its arbiter (the stages come first in the netlist). The flips at ss_n55C_1v62 are 17 and 27 of 256, against 13 and 23 before, and 18 of 256 at ff_n55C_1v98 in sample 1, against 11. The studies below, of 512 bits each, show no rise: over two seed blocks the cell flips less than before at both slow corners and as often at ff_n55C_1v98.

`efmir mc arbiter_x1 --corner P --temp T --vdd V --instances 64 --extracted`, seeds 1 to 64 and the challenges of seed 7 as above, one study a core. The column of flips before is the study above of the cell before. The last three rows are one more study of each cell at each corner that flips, on seeds 65 to 128 (`--seed 2`).

| corner | bias | flips | flips, before | offset over sigma | sigma ps | offset ps | resolution ns | time s |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.516 (0.472 to 0.559) | 0.000 (0 to 0.007) | 0.000 | 0.050 (0.041 to 0.058) | 22.30 | +1.106 | 2.06 | 504 |
| ss_125C_1v62 | 0.518 (0.474 to 0.561) | 0.049 (0.033 to 0.071) | 0.074 | 0.040 (0.033 to 0.047) | 42.64 | +1.697 | 2.85 | 924 |
| ss_n55C_1v62 | 0.539 (0.496 to 0.582) | 0.074 (0.055 to 0.100) | 0.070 | 0.054 (0.044 to 0.063) | 42.70 | +2.298 | 13.61 | 1,385 |
| ff_n55C_1v98 | 0.512 (0.469 to 0.555) | 0.043 (0.029 to 0.064) | 0.031 | 0.054 (0.044 to 0.063) | 12.76 | +0.687 | 1.37 | 698 |
| ss_125C_1v62, seeds 65 to 128 | | 0.053 (0.037 to 0.076) | 0.064 (0.046 to 0.089) | | | | | |
| ss_n55C_1v62, seeds 65 to 128 | | 0.076 (0.056 to 0.102) | 0.096 (0.073 to 0.124) | | | | | |
| ff_n55C_1v98, seeds 65 to 128 | | 0.043 (0.029 to 0.064) | 0.053 (0.037 to 0.076) | | | | | |

Over the 1,024 bits of both seed blocks the cell flips 52 against 71 before at ss_125C_1v62, 77 against 85 at ss_n55C_1v62 and 44 against 43 at ff_n55C_1v98.

The fit of `efmir lib` on seeds 64001 to 64064:

| corner | sigma uA | t0 ns | tau ns | settling ns | efmir_resolution_ns |
|---|---|---|---|---|---|
| tt_025C_1v80 | 1.63 | 0.196 | 0.065 | 1.01 | 2.06 |
| ss_125C_1v62 | 1.05 | 0.239 | 0.098 | 1.29 | 2.85 |
| ss_n55C_1v62 | 0.95 | -2.154 | 1.030 | 1.73 | 13.61 |
| ff_n55C_1v98 | 2.52 | 0.141 | 0.035 | 0.78 | 1.36 |

The storage nodes no longer carry the filter's pin load, so the output settling of the fit is about half what it was and the attribute falls at every corner.
