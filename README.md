# EFMIR

EFMIR (Entropy From MIsmatch Ranking) is a set of SKY130 PUF bit cells and the Python package that builds, signs off and ranks them. The cells are drawn on the sky130_fd_sc_hs row (3.33 um rows, 0.48 um `unit` site, met1 rails and li1 pins), so they abut the hs cells and can be placed and routed with them.

## Cells

Each cell is one xschem schematic, one Magic Tcl layout source and one size table in `cells/CELL/`. The layout source reads the size table, so the two views are written from one table and generated apart, and LVS compares them. The storage nodes of every latch-type cell reach the pins only through matched output stages, so a load on one output does not tip the race.

| cell | function | ports | size |
|---|---|---|---|
| efmir_latch_x1 | cross-coupled inverters with PMOS precharge and equaliser and a split NMOS foot. EN low resets (Q = QB = 0), EN rising resolves by mismatch, EN high holds | EN, Q, QB | 10 sites, 4.80 x 3.33 um (15.98 um2) |
| efmir_nandsr_x1 | two cross-coupled NAND2. S_N = R_N = 0 resets (Q = QN = 0), both rising together resolve by mismatch, otherwise an SR latch | S_N, R_N, Q, QN | 10 sites, 4.80 x 3.33 um (15.98 um2) |
| efmir_arbstage_x1 | one stage of an arbiter chain. C low passes A to YA and B to YB, C high crosses them. Each path is two tristate inverters and an output inverter, so the stage restores its edges | A, B, C, YA, YB | 15 sites, 7.20 x 3.33 um (23.98 um2) |
| efmir_arbiter_x1 | two cross-coupled NAND2 with a Seitz filter on each storage node and two inverters from each filter to its output. A = B = 0 resets (Q = QN = 0), the first input to rise wins (A gives Q = 1), and a falling input hands the decision to the other one if that is high | A, B, Q, QN | 16 sites, 7.68 x 3.33 um (25.57 um2) |

latch_x1 and nandsr_x1 share one mirror-symmetric floorplan (`cells/cross.tcl`) and arbiter_x1 has its own (`cells/arbiter.tcl`), all on the row template (`cells/template.tcl`). Two storage nodes that cross over must lie on different li1 lines, so no such cell is an exact mirror image, and the order of the lines decides what each node sees. In latch_x1, EN runs on two lines, one below both node lines and one above them, joined through the foot and precharge gates. The left node lies next to the lower EN line and the right node next to the upper one, at the same spacing and over the same length, and the lower line screens both feet from the node lines alike. The precharge drains join their nodes on met1 over the p row. An earlier layout ran EN between the two node lines, with the left node next to its own foot, and leaned the nominal cell toward Q = 1 by 0.05 sigma with both outputs open (`runs/storage.md`). arbstage_x1 is mirror-symmetric about its centre for the two races. Its A and B lines each run half their length on each of the two middle tracks and cross at the centre, because A beside the inverted challenge and B beside C skewed the races by 0.6 to 0.8 ps in the first extracted layout. B bridges over A on met1 at the centre, and a met1 pad on A balances the bridge. The pad sits 0.2 um right of A's gate contact, because with 0.15 um between pad and bridge the router's via on A landed 0.105 um from B in core32. Devices are sky130_fd_pr__nfet_01v8 and pfet_01v8, sized on a 0.05 um grid. The behavioural Verilog (`cells/CELL/CELL.v`) covers reset, evaluate and hold, and is described below. The Liberty states each storing cell as a latch group with clear and preset: EN low clears both outputs of latch_x1, S_N and R_N are the active-low set and reset of nandsr_x1, and for arbiter_x1 B low sets and A low resets, with both low clearing both outputs. OpenSTA reads these as preset and clear arcs, leaves them out unless `sta_preset_clear_arcs_enabled` is set, and even then times only their falling-input edges. So no rising race or hand-over edge of nandsr_x1 or arbiter_x1 (arbiter_x1's A rising to Q rising, say) is ever timed, and the capture of a response is timed from `efmir_resolution_ns`, not from a path report. arbstage_x1 is combinational.

A model cannot know which way a race goes. From a racing edge it drives both outputs to x for `RESOLUTION_NS`, then gives the instance parameter `RESPONSE` on Q and its complement on the other output, so a controller that captures too early reads x in a gate-level simulation. The racing edges are EN rising for latch_x1, S_N and R_N rising in the same time step for nandsr_x1, and for arbiter_x1 the second input rising within `RACE_WINDOW_NS` of the first. If the inputs leave the evaluate state before the time is up, the ordinary behaviour takes over at once (EN low clears latch_x1, and a falling arbiter input hands the decision to the other input). An arbiter input that leads by more than the window wins after its specify delay.

| parameter | cells | default |
|---|---|---|
| `RESPONSE` | latch_x1, nandsr_x1, arbiter_x1 | 0 |
| `RESOLUTION_NS` | latch_x1, nandsr_x1, arbiter_x1 | the largest `efmir_resolution_ns` of the four corners, which `efmir lib` writes into each view. An instance can be given one corner's value instead |
| `RACE_WINDOW_NS` | arbiter_x1 | 0.1 ns, 30 times the arbiter's own offset sigma as a time at tt (3.4 ps in `benches/checks/chain_sigma.py`), so no lead that the arbiter's mismatch could turn is given a winner |

arbiter_x1 names the leader only when the window closes. Its specify delays (0.246 ns and more at tt) hide that, but without them the leader's output comes up to 0.1 ns late. Icarus Verilog applies specify delays only with `-gspecify`.

arbstage_x1 keeps its output inverters at minimum size to keep the races light, and an arbiter output drives one readout flip-flop, so the tables of both stop at 40 fF, which is also their max_capacitance. The other cells span the hs x1 range up to 160 fF. The characteriser puts one load on both outputs of a cell. In arbiter_x1 each filter drives only the gate of its buffer's first inverter and no pin load reaches a storage node, so either output's tables hold whatever the other output carries.

### Layout offset

A drawn difference between the two halves of a latch-type cell leans every instance the same way. `efmir offset` measures it on the extracted netlist: the nominal balance current with mismatch off and both outputs open, at each corner of the specification, divided by the least sigma of the cell's puf bench at that corner (both samples, read from the spec values of the last signoff run). The gate is at most 0.015 sigma at every corner. Per-net limits would be the wrong gate, because couplings between two moving nets and mirrored diffusion areas move the offset as much as the storage-node couplings, and some differences cancel. For the arbiter the balance is the launch skew of its bench's two-stage chain, bisected to 0.0015 ps over every challenge, and the command also prints the arbiter's own part (the skew less the arrival difference at its inputs). A cell that misses and is known to is listed in `LISTED_MISSES` in `efmir/layout_offset.py` with its reason, printed and not failed, and a listed cell that passes fails until it is taken off the list. `tests/built/test_layout_offset.py` holds the balance of latch_x1 to two second runs at tt: a source of 0.1 uA from left to right inside the cell moves it by exactly -0.1 uA, and the mirror image of the netlist balances at its negative.

`efmir storage` sums the extracted capacitors on each storage node and fails when the two sums differ by 0.05 fF or more.

`efmir mirror` names the differences behind an offset. LVS compares neither diffusion nor parasitics, so the command compares the extracted netlist of a latch-type cell with its own mirror image. Each cell names its mirrored nets in the registry (`mirrored`, for latch_x1 left and right, tail_left and tail_right, Q and QB), and every other net is its own image. The capacitance between each pair of nets is compared with that of the image pair, with VPWR and VGND summed as one net, because both are still during the race. The drain and source area and perimeter on each net are compared with those on its image, for n and p devices apart, and every device must have a mirror of the same model, W and L whose terminals are the images of its own, drain and source in either order. The command lists the largest differences of each kind and has no limit, so it fails only when a netlist or a map cannot be read. The figures of the runs behind this README are in `runs/storage.md` and `runs/mirror.md`.

## Sign-off

The library is judged by `signoff`, a tool installed on the machine that this project needs (`signoff help`). The project configures it in `signoff/efmir.toml`, which includes the locked specification `signoff/efmir.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet.

## Commands

On a fresh machine, the main job (build every cell and sign off the library) is

    make install && make cells lib block signoff

and the tests (unit tests, `make cells`, the tests that simulate the build, `make lib`, `make second`, `make reference`, `make block`, `signoff run` whole, then `efmir offset --all`) are

    make install && make check

`efmir build nandsr_x1` renders the schematic with xschem, runs the layout source in Magic (GDS and LEF into `build/`), then calls `signoff extract` and `signoff run --only drc,abutment,lvs,pex,lef,original`, whose output and exit status it passes through unchanged. signoff judges every cell that `signoff/efmir.toml` names, so any other cell whose views are missing or older than its sources is built first, and the build says so.

`efmir lib` characterises every cell at the four corners of the specification and writes `build/lib/efmir__CORNER.lib` and, from the tt corner, `build/verilog/CELL.v` (the behavioural model with a specify block). It simulates the netlist that `signoff extract` wrote, with the kit's `libs.tech/combined` models, included section by section because a `.lib` of the whole file takes about 7 s to load. Every session is one ngspice thread (`--jobs` sessions at once): a DC session for leakage, two timing sessions for each run copy of the cell, which step input slew and load with `alterparam`, and a pulse-width session for each pulsed input. The latch types and arbiter_x1 take one more, the resolution fit described under PUF figures. Copies are kept in sessions of their own because every copy in a circuit is solved at every time step, so a short run beside a long one would be paid for over the long one. The default of `RESOLUTION_NS` needs all four corners, so a run of fewer (`--corner`) writes their Liberty, then stops with an error and writes no Verilog.

The timing session walks each cell through a fixed sequence of input vectors that moves one input a step (for nandsr_x1 it sets, resets, holds and releases each input alone from the reset state), plus a short run out of each bistable state with each storage node high in turn, so that an arc which the nominal cell never shows (latch_x1's EN falling with QB high) is still timed. arbstage_x1 also takes four short runs, each from a DC state with C still and both data inputs low, in which A or B rises and then C moves. That is a chain's order (challenge first, then launch), and an inner node of the C path keeps what the order left on it for microseconds, so YB's fall transition after C falls with A high is up to 8% longer there than after C rose with A already high. The evaluating step of latch_x1 is simulated but gives no arc, because its outcome is set by mismatch.

The time step is at most 10 ps from every input edge until the cell has settled, because a larger step moves a race. Holding it there through the quiet part of each step would cost most of the run, so each run copy is first scanned at an adaptive step (Gear, at most 200 ps) with long steps, and each step of the timing run lasts 1.3 times the time the scan shows the cell needing to settle, or the input ramp if that is longer, plus 0.3 ns. Settled means that every output and storage node stays within 1% of the supply of its final level, and that every inner net moves slower than 5% of the supply a ns, since a stack node between two off devices drifts on leakage for tens of ns. A step whose edge moves no output keeps 10 ns at the lightest load, where its input energy is taken, because its energy lies in such inner nets. The timing run then steps at 10 ps at most throughout, and ngspice shortens the step on every output edge. For that its charge tolerance is set to 1e-18 C and its truncation-error factor to 0.125, because the default tolerance of 10 fC exceeds every charge in these cells and keeps the step at 10 ps through an output edge of 13 ps, which then reads 2 to 3 ps slow. With the step limit halved and the truncation-error factor cut eightfold, which halves the step on an edge, no delay or transition of the four corners moves by more than a tenth of 5% or 2 ps but three rise transitions of nandsr_x1 at ss_125C_1v62, which move by at most 0.28 ps (`runs/time-step.md`). Every output and storage node must move less than 1% of the supply over the last tenth of each step, or that step is run again twice as long, and after two such runs the characterisation fails. A scan that finds the cell still moving in the second half of a scan step is run again with steps twice as long.

| figure | how it is measured |
|---|---|
| delay and output slew | 5 by 5 tables over input slew 0.01 to 1.5 ns and load 0.5 fF to 0.16 pF (the range of the hs x1 templates), delays at 50%, slews 20% to 80%, straight input ramps. Where an arc appears in several steps or runs, the slowest is kept |
| internal energy | supply energy over the first nine tenths of the step after the edge, from 0.05 ns before it, less the DC power of the state the step ends in and, for a rising output, the charge its load has drawn times the supply, shared equally between the outputs that move. The supply current is integrated by a current mirror into a capacitor, whose charge ngspice keeps over every time step, because trapezoids over the source current misread the first-order steps after each breakpoint |
| minimum pulse width | for a low pulse on S_N or R_N, bisected in 10 halvings at each slew from a width that works, plus 5%, at a 5 ps step, each run ending 3 ns after its own pulse |
| input capacitance | charge drawn from the input source after a 10 ps edge, over the same window as the energy, divided by the supply. The window opens 0.05 ns before the edge, because ngspice's `integ` drops most of the first time step when its window opens a hair after a time point, as it does at the edge's own breakpoint (this once gave 3.31 and 3.47 fC for the same edge of nandsr_x1) |
| leakage per input state | DC power from the supplies and the inputs in a copy of the cell held at that state. A state in which the storage pair can hold either value is solved with each node high in turn, and the two are averaged |

At every step of every run, at each corner and table point, the outputs must settle at a rail and follow the cell's latch group, and after an evaluation exactly one output must be high. A cell that does anything else fails the characterisation. For latch_x1 this is the logic check that stands in for signoff's, which cannot judge a cell whose high output only mismatch decides. `make second` simulates, each in a deck of its own, the figures that signoff does not: the latch_x1 figures that no input sequence can show it (the EN-falling arc and its energy, the EN capacitance and the leakage), arbiter_x1's minimum pulse width, which signoff leaves out for a cell with its own vectors (the stated width must hand the decision over, 70% of it must not), the offset sigma of latch_x1 at tt against a hand calculation from the kit's Vth sigma and each device's transconductance at the metastable point (`benches/checks/offset_sigma.py`), the tau of the resolution fit at tt against a second simulation of the nominal cell run 1e-1 to 1e-4 sigma off balance (`benches/checks/resolution_tau.py`), the launch-skew sigma of the arbiter's two-stage chain at tt against an estimate from lone stages and a lone arbiter (`benches/checks/chain_sigma.py`), arbiter_x1's A to Q and B to QN fall tables with the other output open and at 40 fF (`benches/checks/arbiter_split.py`), arbstage_x1's C to YA and C to YB fall tables with each state reached in a chain's order (`benches/checks/arbstage_c.py`), the lightest column (0.5 fF) of every arbiter_x1 delay and transition table (`benches/checks/arbiter_light_load.py`), and every specify delay of the Verilog views against the tt Liberty entry that the view's header names (`benches/checks/verilog_delays.py`). Each of the hand calculation, the tau and the chain sigma must agree within a factor of 1.5. The split bench drops the input from the hand-over state (the other input high) and from the reset state at every table point and corner, and the slower state must agree with the table within 5% or 2 ps. The arbstage_x1 bench takes both C edges that drop an output at every table point and corner, and the slower must not exceed the non-unate table by more than 5% or 2 ps. The light-load bench makes each output edge from every state that makes it, with 0.5 fF on both outputs, at every slew and corner, and the slower state must agree with the table within 5% or 2 ps. It steps at a fixed 2 ps and again at 1 ps, and stops unless the finer step moves every figure by under a tenth of that allowance. The split and arbstage_x1 benches step at 10 ps at most with the characteriser's charge tolerance and truncation-error factor. A non-unate path of a view states the slower of its two input edges, as the Liberty does.

`efmir reference` extracts sky130_fd_sc_hs__inv_1 from the platform GDS with Magic, characterises it with the same code at tt, and prints its delay tables beside the hs Liberty's with the median and worst error. Both sides simulate the kit cell's own devices (nfet_01v8_lvt and pfet_01v8), while our cells use nfet_01v8 and pfet_01v8.

`make block` places and routes `block/core32` with OpenROAD-flow-scripts on the sky130hs platform into `build/block/`, and signoff's routed check takes its final odb and GDS. The block holds eight latch_x1 on one enable, eight nandsr_x1 on one set and reset pair, and a chain of three arbstage_x1 launched by one edge into an arbiter_x1, one cell a row in the middle of the core, with the two outputs of each bit leaving on met3 at the same height on opposite edges. Only our cells and the hs tap and fill cells may be placed, because the kit ships no netlist of any other hs cell for routed LVS. The flow therefore starts from the netlist without synthesis, buffers no port, repairs no timing and inserts no antenna diode, and `place.tcl` marks every signal net don't-touch for the one `repair_design` that no setting skips. The flow's metrics, power and IR-drop reports run with a global switching activity (0.1 transitions a ns, duty 0.5) set before each reporting step, because OpenSTA segfaults in `report_power` on a latch group with no `data_in` or `enable`, and in openroad only a global activity avoids that.

## PUF figures

A latch-type cell is judged by what its mismatch does: the fraction of ones (bias), the mean Hamming distance between instances at enrolment (uniqueness), the bits that change from enrolment at tt, 25 C, 1.8 V (flips), and the nominal cell's offset over the spread of the offset (offset over sigma). Every figure is simulated with the kit's mismatch models on single instances in a loop. Each instance is seeded with `setseed` and `reset`, because `.option seed` returns every reset to one sample, and one copy simulates about a hundred times faster than a copy among 64 in one netlist. Instance i of sample K takes seed 64 (K - 1) + i + 1, so the same netlist and seed give the same draw at every corner and enrolment needs no copy of its own.

The offset is a current. A source from one storage node to the other, inside the cell, is bisected until the pair balances, over +-32 uA with the sign read 2.5 ns after the release. Every balance current is taken with the release edge at a 0.05 ns input slew (20% to 80%), which is a full ramp of 83 ps, and the balance depends on that slew. With a 0.1 ns EN ramp instead, the sigma of the same 16 instances moved by 3% and their balances by 0.2 uA rms. `efmir mc` and the resolution fit take 12 steps (0.016 uA), the sign-off benches 8 (0.25 uA), which moves sigma by under 1%, and the nominal cell, with mismatch off, 16 steps read at 5 ns. A run at each step of a bisection would cost most of a sample run, so the balance is found on the bisection's own grid instead. Two pairs of short runs give an estimate from the storage nodes' difference while it is still graded (read 0.1 to 0.3 ns after the release), and runs at the 2.5 ns read then step away from the grid point nearest that estimate, doubling until the sign turns and halving after, so the search ends in the bin that the full bisection ends in, usually after two runs. An early read alone is no balance: at ss, -55 C the common mode still falls 0.3 ns after the release, and the estimate there missed the balance by up to 0.77 uA. `tests/built/test_balance_search.py` holds the search to the full bisection at all four corners and to a 2 ps time step. A negative balance current pushes charge into the left node, so the cell leans the way that node falls without it. The sigma of latch_x1 over 64 instances is 1.6 to 4.8 uA, depending on the corner and the sample.

Responses are read from both outputs' levels at the cell's `efmir_resolution_ns`, never from a crossing, because near balance an output can cross half supply and fall back. Q carries the largest Liberty load and QN is open, the worst legal split.

### Arbiter chains

An arbiter bit is a whole chain: stages of arbstage_x1 launched by one edge, split into A and B by two ideal sources, ahead of an arbiter_x1 whose Q carries its largest Liberty load (40 fF) and whose QN is open. The challenge sets each stage's C, and one chain gives one bit under each challenge. Every device draws its own mismatch, and chain i of sample K takes seed 64 (K - 1) + i + 1 as the latch types do.

The offset of a chain is a time: the launch skew that balances the arbiter. We delay the launch edge that reaches the arbiter's B input (the A launch where the challenge crosses the paths an odd number of times) and bisect that delay over +-12 ps around the arrival difference at the arbiter's inputs, 7 steps deep (0.19 ps). The arrival difference is only the start, because the arbiter has an offset of its own: on the 64 chains of the bench's first sample at tt the two differed by 4.1 ps rms and up to 10.0 ps, and had opposite signs in 3 chains (12 in the second sample, `runs/puf-benches.md`). A bisection that ends in an end bin of its bracket is run again in a bracket centred on that end, four times at most, so that a balance on the edge itself lies in the middle of the next bracket. At the slow corners the arrival difference misses the balance by up to 17 ps. A negative skew means that the A side wins at no skew, so Q = 1. Sigma is the standard deviation of the balancing skews of the first challenge over all chains, and the nominal offset is the largest balancing skew of the nominal chain over all challenges.

Every chain run steps at 10 ps from the launch to its end. Most races settle long before `efmir_resolution_ns`, so a run first ends at the time by which the arbiter's fit has an instance 0.005 sigma from balance parted, plus, for a response, the output settling of the fit. A bisection run whose storage nodes are half a supply apart by then keeps that sign, and a response whose storage nodes are 90% apart and whose outputs are both at their final levels is read there, since the arbiter cannot leave that state while A and B stay high. Any other run is simulated again to its full read: the sign of the storage nodes when all but 1e-6 of the fit's instances have parted, or both outputs' levels at `efmir_resolution_ns` after the later arrival. `tests/built/test_chain_runs.py` holds these early ends to runs that all go to the full read, and the 10 ps step to a 2 ps step within 0.2 ps, on eight chains at tt.

### Resolution time

The pair of a latch-type cell resolves in t = t0 + tau ln(1 uA / offset), so a cell close to balance takes as long as it likes. The arbiter resolves a near tie the same way, and it is fitted like a latch type, with A and B rising together and the balance current between its storage nodes. `efmir lib` writes the time by which all but 1e-6 of instances have resolved into each corner's Liberty as the defined cell attribute `efmir_resolution_ns`. Every fit takes its instances from seeds 64001 to 64064, a block that no sign-off sample and no study with the default seed uses. It balances 64 instances to 8 steps for sigma, takes those that may be among the eight nearest balance on to 12 steps, balances the eight nearest again to about 0.3 pA, and runs each 1e-3, 1e-4 and 1e-5 uA off its balance until both outputs have settled. The fine balance is read at 3.5 times the time its first run takes to part, at most 12 ns, and both edges of its last bin are run again at twice that read; if either disagrees, the fine grid is walked again at 12 ns. Each of those eight gives a line, and the slowest line at the offset below which 1e-6 of a Gaussian with that sigma lies, plus the slowest time from the nodes parting to both outputs' final levels, is the attribute. The instances far from balance must not be used: they resolve while the common mode is still falling and follow a tau four times shorter than at the metastable point (0.23 against 0.5 to 1.1 ns at ss, -55 C). `build/lib/resolution.json` keeps each fit.

### efmir mc

    efmir mc latch_x1 --corner ss --temp -55 --vdd 1.62 --instances 64 --word 8 --extracted

runs a study of 64 words of 8 cells, seeds from `--seed`, on the extracted netlist (or on the schematic's without `--extracted`). For arbiter_x1 a word is a chain of `--stages` arbstage_x1 (4 by default) under `--word` challenges, which are drawn from a fixed seed and printed, and a chain past the 8,000 devices of one session is refused. It fits its own resolution time at the condition and at enrolment, reads the words there, bisects every cell's balance current, and finds the nominal offset, each stage one ngspice session of one thread. It writes `build/mc/CELL/RUN/responses.csv` (one row per instance and condition, one column per bit) and a summary, and prints bias, flips, uniqueness and offset over sigma with their sizes and 95% intervals (Wilson for the fractions, a jackknife over instances for uniqueness, and the spread of a sample sigma for the ratio). Every response must agree with the sign of its balance current (for the arbiter, of the first challenge's balancing skew) beyond two bisection steps, or the study fails. `tools/puf_tally.py` recounts uniqueness and flips from `responses.csv` with no import from efmir.

### Sign-off benches

`puf_latch_x1` and `puf_nandsr_x1` are command benches in `signoff/efmir.toml` (`python3 -m efmir.puf_bench CELL`), each run by signoff once for each corner and sample. A sample run has a response deck at the corner, an enrolment deck at tt, 25 C, 1.8 V on the same seeds (away from tt), an offset deck that gives sigma, and a nominal deck with mismatch off, and prints `bias`, `uniqueness`, `flips`, `sigma` (uA) and `offset_in_sigma`. A nominal run prints `offset` (uA). `puf_arbiter_x1` runs 64 chains of two arbstage_x1 (the netlist that signoff extract wrote) and the arbiter under all four challenges, with the same decks at the corner and at enrolment, and gives `offset` and `sigma` in ps of launch skew. It fails if a response disagrees with the sign of its balancing skew beyond two steps. `runs/puf-benches.md` gives the figures and the time of each run.

### Planted faults

Each fault of the brief is a patch under `tests/faults/` with a `[[fault]]` entry, and signoff's faults check plants it in a copy of the project and needs the named item to fail.

| fault | patch | must fail |
|---|---|---|
| one latch_x1 pull-down (MNXL) widened from 0.50 to 0.55 um, on the side the loaded nominal cell leans to at ss_125C_1v62 and ff_n55C_1v98 | `latch_offset.patch`, layout and schematic rebuilt | spec row latch_x1_offset_in_sigma |
| mismatch off in the response and enrolment decks of the puf bench | `no_mismatch_response.patch` | spec row latch_x1_uniqueness |
| mismatch off in the deck writer of `efmir mc` | `no_mismatch_mc.patch` | `tests/built/test_mc_command.py`, run by command |
| arbstage_x1's challenge and data pins exchanged | `arbstage_pins.patch`, GDS rebuilt | LVS of efmir_arbstage_x1 |
| worst and best condition exchanged in the flip summary | `corners_exchanged.patch` | `tests/test_metrics.py -k worst_and_best`, run by command |

The offset fault only adds to the offset where the nominal cell leans toward Q = 1 with the bench's Q load. That holds at ss_125C_1v62 and ff_n55C_1v98, where the fault is caught, and `tests/built/test_residual_sign.py` fails if the lean changes sign there. At ss_n55C_1v62 the loaded cell leans the other way by 0.002 uA, so the fault works against it.

`make views` copies the LEF, Liberty and Verilog just built over the committed `lef/`, `lib/` and `verilog/`, which signoff compares with the rebuilt ones.

## Sizing

`efmir size CELL --algo pso --particles 20 --epochs 40 --seed 3` (or `--algo abc --sources 20 --limit 100`) sizes a latch-type cell for the lowest worst-condition flip rate, after the particle swarm and bee colony searches of "PVT Variations Aware Robust Transistor Sizing for Power-Delay Optimal CMOS Digital Circuit Design" (ISCAS 2019), Section II. The variables are the W and L of the cell's size table on the 0.05 um grid, inside the table's `w_range` and `l_range`. Mirrored devices share an entry, so they are one variable, because two pull-downs one step apart are already 0.15 to 0.25 sigma apart. The ranges are what the floorplan can draw. Every width starts at 0.45 um, because the kit's models have no bin under 0.42 um at L = 0.15 um. Every L stays at 0.15 um, because most gates have a contact 0.215 um from their centre, and a longer lower nfet (foot or input) beside a wider cross nfet leaves no room for both poly.7 and poly.4 at the mid contact. latch_x1's inner pfets stay at 0.45 um and its inner nfets at 0.55 um, so that the poly contacts of its two EN lines clear them. Where neighbouring gates differ in width, the wider diffusion runs on to the far edge of the contact between them. `tests/built/test_size_bounds.py` draws every cell with every variable at its lower bound, at its upper bound and at both alternations of the two, and runs signoff's drc, abutment and lvs on each.

| setting | PSO | ABC |
|---|---|---|
| population | 20 particles | 20 food sources |
| update | equations (1) and (2), inertia from 0.9 to 0.4, c1 = c2 = 1.5, velocity at most 20% of each range | equations (3) to (5), fitness 1 / (1 + f), a scout after 100 trials |
| candidates, 40 epochs | 820 | 1,620 and one a scout |

Equation (4) of the paper updates u from itself and gives phi in "[1,1]". We take the usual neighbour, x_m with one parameter moved by phi (x_m - x_k) for phi in [-1, 1]. Every random number comes from one numpy generator seeded by `--seed`, so a run repeats exactly, and a candidate already scored is taken from a cache. The first particle or food source is the initial sizing, which meets the delay bound by construction, so a run always has a candidate that is not rejected. The optimisers are tested on the sphere, Rosenbrock and Rastrigin functions in `tests/test_optimise.py`.

The objective is the worst expected flip rate over the sizing conditions (tt, ss, ff, sf and fs at -55 and 125 C and at 1.62 and 1.98 V) against enrolment at tt, 25 C, 1.8 V, on 64 single-bit instances of the schematic's netlist with the same seeds for every candidate. A count of 64 bits moves in steps of 1/64 and is zero for most candidates, so each instance gets a margin instead: its balance current at the condition over sigma there, signed by its balance at enrolment, so that a negative margin is a flipped bit. The balance is bisected to 0.0625 uA, and `tests/built/test_sizing_margin.py` shows on the nominal nandsr_x1 that it follows an injected current one for one across half a sigma at ff and ss, -55 C. A margin m counts as a flip with probability 1 - Phi(m / 0.05), so an instance more than 0.15 sigma from balance counts as a whole flip or none, as in the hard count, which the run prints beside it. The twenty conditions are scored once at the initial sizing and the search runs on the four worst. The best sizing is then scored over all twenty, and if another condition is its worst, that condition joins the four and the search runs again, at most twice.

A candidate must meet a delay bound before its flips are computed, as in Section II of the paper. The bound is the slowest arc of the initial sizing at a 0.05 ns input slew and a load of four hs inv_1 inputs (11.8 fF), over both slow corners (ss at -55 and 125 C, 1.62 V), and a candidate with any arc slower at either is rejected. The leakage averaged over all input states at tt is recorded for every candidate, rejected ones too, in `candidates.csv` in its run folder, and reported for the initial and the best sizing, as the paper reports its fitness. Candidates run one a worker, each in its own folder under `build/size/`, and each epoch prints its best value, the candidates rejected and the time.

The command writes the best sizes into the size table and the schematic, and the run report into `runs/size/CELL-ALGO-sSEED.md` with the convergence, the sizes, every arc and the leakage of the initial and the best sizing, every condition's flips, and the sessions and time. With `--rescore` it then draws and extracts the best sizing, and scores the initial and the best extracted netlists at each sizing's worst condition on 512 instances that the objective never used. The gain in hard flips is given with a 95% interval (Newcombe's, from the two Wilson intervals), and a gain whose interval holds zero is reported as no gain. The nandsr_x1 studies and what they found are in `runs/sizing.md`.

## Tools

The flow uses xschem, Magic, netgen, ngspice, KLayout, OpenSTA, OpenROAD-flow-scripts (`$FLOW_HOME`), Icarus Verilog and the sky130A PDK under `$PDK_ROOT`, all installed on the machine image, and Python 3.11 with click and pytest. Every tool that the brief names is installed here, so none is replaced.
