# EFMIR

EFMIR (Entropy From MIsmatch Ranking) is a set of SKY130 PUF bit cells and the Python package that builds, signs off and ranks them. The cells are drawn on the sky130_fd_sc_hs row (3.33 um rows, 0.48 um `unit` site, met1 rails and li1 pins), so they abut the hs cells and can be placed and routed with them.

## Cells

Each cell is one xschem schematic, one Magic Tcl layout source and one size table in `cells/CELL/`. The layout source reads the size table, so the two views are written from one table and generated apart, and LVS compares them. The storage nodes of every latch-type cell reach the pins only through matched output stages, so a load on one output does not tip the race.

| cell | function | ports | size |
|---|---|---|---|
| efmir_latch_x1 | cross-coupled inverters with PMOS precharge and equaliser and a split NMOS foot. EN low resets (Q = QB = 0), EN rising resolves by mismatch, EN high holds | EN, Q, QB | 10 sites, 4.80 x 3.33 um (15.98 um2) |
| efmir_nandsr_x1 | two cross-coupled NAND2. S_N = R_N = 0 resets (Q = QN = 0), both rising together resolve by mismatch, otherwise an SR latch | S_N, R_N, Q, QN | 10 sites, 4.80 x 3.33 um (15.98 um2) |
| efmir_arbstage_x1 | one stage of an arbiter chain. C low passes A to YA and B to YB, C high crosses them. Each path is two tristate inverters and an output inverter, so the stage restores its edges | A, B, C, YA, YB | 15 sites, 7.20 x 3.33 um (23.98 um2) |
| efmir_arbiter_x1 | two cross-coupled NAND2 with a Seitz filter on each output. A = B = 0 resets (Q = QN = 0), the first input to rise wins (A gives Q = 1), and a falling input hands the decision to the other one if that is high | A, B, Q, QN | 9 sites, 4.32 x 3.33 um (14.39 um2) |

latch_x1 and nandsr_x1 share one mirror-symmetric floorplan (`cells/cross.tcl`) and arbiter_x1 has its own (`cells/arbiter.tcl`), all on the row template (`cells/template.tcl`). arbstage_x1 is mirror-symmetric about its centre for the two races. Its A and B lines each run half their length on each of the two middle tracks and cross at the centre, because A beside the inverted challenge and B beside C skewed the races by 0.6 to 0.8 ps in the first extracted layout. B bridges over A on met1 at the centre, and a met1 pad on A balances the bridge. The pad sits 0.2 um right of A's gate contact, because with 0.15 um between pad and bridge the router's via on A landed 0.105 um from B in core32. Devices are sky130_fd_pr__nfet_01v8 and pfet_01v8, sized on a 0.05 um grid. The behavioural Verilog (`cells/CELL/CELL.v`) covers reset, evaluate and hold, and takes the evaluation result from the instance parameter `RESPONSE`. The Liberty states each storing cell as a latch group with clear and preset: EN low clears both outputs of latch_x1, S_N and R_N are the active-low set and reset of nandsr_x1, and for arbiter_x1 B low sets and A low resets, with both low clearing both outputs. arbstage_x1 is combinational.

The arbiter's outputs charge through two pfets in series, and arbstage_x1 keeps its output inverters at minimum size to keep the races light, so the tables of both stop at 40 fF, which is also their max_capacitance. The other cells span the hs x1 range up to 160 fF.

The two storage nodes must see equal wiring capacitance. `efmir storage` sums the extracted capacitors on each storage node and fails when they differ by 0.05 fF or more. The figures of the run behind this README are in `runs/storage.md`.

## Sign-off

The library is judged by `signoff`, a tool installed on the machine that this project needs (`signoff help`). The project configures it in `signoff/efmir.toml`, which includes the locked specification `signoff/efmir.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet.

## Commands

On a fresh machine, the main job (build every cell and sign off the library) is

    make install && make cells lib block signoff

and the tests (unit tests, `make cells`, `make lib`, `make second`, `make reference`, `make block`, then `signoff run` whole) are

    make install && make check

`efmir build nandsr_x1` renders the schematic with xschem, runs the layout source in Magic (GDS and LEF into `build/`), then calls `signoff extract` and `signoff run --only drc,abutment,lvs,pex,lef,original`, whose output and exit status it passes through unchanged. signoff judges every cell that `signoff/efmir.toml` names, so any other cell whose views are missing or older than its sources is built first, and the build says so.

`efmir lib` characterises every cell at the four corners of the specification and writes `build/lib/efmir__CORNER.lib` and, from the tt corner, `build/verilog/CELL.v` (the behavioural model with a specify block). It simulates the netlist that `signoff extract` wrote, with the kit's `libs.tech/combined` models. Each cell and corner takes three ngspice sessions of one thread each (`--jobs` sessions at once): a DC session for leakage, a timing session that steps input slew and load with `alterparam`, and a pulse-width session. They are kept apart because every copy of the cell in a circuit is solved at every time step, and the DC copies would triple the cost of the timing runs.

The timing session walks each cell through a fixed sequence of input vectors that moves one input a step (for nandsr_x1 it sets, resets, holds and releases each input alone from the reset state), plus a short run out of each bistable state with each storage node high in turn, so that an arc which the nominal cell never shows (latch_x1's EN falling with QB high) is still timed. The evaluating step of latch_x1 is simulated but gives no arc, because its outcome is set by mismatch.

| figure | how it is measured |
|---|---|
| delay and output slew | 5 by 5 tables over input slew 0.01 to 1.5 ns and load 0.5 fF to 0.16 pF (the range of the hs x1 templates), delays at 50%, slews 20% to 80%, straight input ramps. Where an arc appears in several steps or runs, the slowest is kept |
| internal energy | supply energy over 9 ns after the edge, less the standing power and, for a rising output, the load's CV2, shared equally between the outputs that move |
| minimum pulse width | for a low pulse on S_N or R_N, bisected in 10 halvings at each slew from a width that works, plus 5% |
| input capacitance | charge drawn from the input source over the 5 ns after a 10 ps edge, divided by the supply |
| leakage per input state | DC power from the supplies and the inputs in a copy of the cell held at that state. A state in which the storage pair can hold either value is solved with each node high in turn, and the two are averaged |

At every step of every run, at each corner and table point, the outputs must settle at a rail and follow the cell's latch group, and after an evaluation exactly one output must be high. A cell that does anything else fails the characterisation. For latch_x1 this is the logic check that stands in for signoff's, which cannot judge a cell whose high output only mismatch decides. `make second` simulates, each in a deck of its own, the figures that signoff does not: the latch_x1 figures that no input sequence can show it (the EN-falling arc and its energy, the EN capacitance and the leakage), and arbiter_x1's minimum pulse width, which signoff leaves out for a cell with its own vectors (the stated width must hand the decision over, 70% of it must not).

`efmir reference` extracts sky130_fd_sc_hs__inv_1 from the platform GDS with Magic, characterises it with the same code at tt, and prints its delay tables beside the hs Liberty's with the median and worst error. Both sides simulate the kit cell's own devices (nfet_01v8_lvt and pfet_01v8), while our cells use nfet_01v8 and pfet_01v8.

`make block` places and routes `block/core32` with OpenROAD-flow-scripts on the sky130hs platform into `build/block/`, and signoff's routed check takes its final odb and GDS. The block holds eight latch_x1 on one enable, eight nandsr_x1 on one set and reset pair, and a chain of three arbstage_x1 launched by one edge into an arbiter_x1, one cell a row in the middle of the core, with the two outputs of each bit leaving on met3 at the same height on opposite edges. Only our cells and the hs tap and fill cells may be placed, because the kit ships no netlist of any other hs cell for routed LVS. The flow therefore starts from the netlist without synthesis, buffers no port, repairs no timing and inserts no antenna diode, and `place.tcl` marks every signal net don't-touch for the one `repair_design` that no setting skips.

`make views` copies the LEF, Liberty and Verilog just built over the committed `lef/`, `lib/` and `verilog/`, which signoff compares with the rebuilt ones.

## Tools

The flow uses xschem, Magic, netgen, ngspice, KLayout, OpenSTA, OpenROAD-flow-scripts (`$FLOW_HOME`), Icarus Verilog and the sky130A PDK under `$PDK_ROOT`, all installed on the machine image, and Python 3.11 with click and pytest. Every tool that the brief names is installed here, so none is replaced.
