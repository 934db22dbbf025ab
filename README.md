# EFMIR

EFMIR (Entropy From MIsmatch Ranking) is a set of SKY130 PUF bit cells and the Python package that builds, signs off and ranks them. The cells are drawn on the sky130_fd_sc_hs row (3.33 um rows, 0.48 um `unit` site, met1 rails and li1 pins), so they abut the hs cells and can be placed and routed with them.

## Cells

Each cell is one xschem schematic, one Magic Tcl layout source and one size table in `cells/CELL/`. The layout source reads the size table, so the two views are written from one table and generated apart, and LVS compares them. The storage nodes of every cell reach the pins only through matched output inverters, so a load on one output does not tip the race.

| cell | function | ports | size |
|---|---|---|---|
| efmir_latch_x1 | cross-coupled inverters with PMOS precharge and equaliser and a split NMOS foot. EN low resets (Q = QB = 0), EN rising resolves by mismatch, EN high holds | EN, Q, QB | 10 sites, 4.80 x 3.33 um (15.98 um2) |
| efmir_nandsr_x1 | two cross-coupled NAND2. S_N = R_N = 0 resets (Q = QN = 0), both rising together resolve by mismatch, otherwise an SR latch | S_N, R_N, Q, QN | 10 sites, 4.80 x 3.33 um (15.98 um2) |

Both cells share one mirror-symmetric floorplan (`cells/cross.tcl`) on the row template (`cells/template.tcl`). Devices are sky130_fd_pr__nfet_01v8 and pfet_01v8, sized on a 0.05 um grid. The behavioural Verilog (`cells/CELL/CELL.v`) covers reset, evaluate and hold, and takes the evaluation result from the instance parameter `RESPONSE`.

The two storage nodes must see equal wiring capacitance. `efmir storage` sums the extracted capacitors on each storage node and fails when they differ by 0.05 fF or more. The figures of the run behind this README are in `runs/storage.md`.

## Sign-off

The library is judged by `signoff`, a tool installed on the machine that this project needs (`signoff help`). The project configures it in `signoff/efmir.toml`, which includes the locked specification `signoff/efmir.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet.

## Commands

On a fresh machine, the main job (build every cell and sign off the library) is

    make install && make cells lib block signoff

and the tests (unit tests, `make cells`, `make lib`, `make block`, then `signoff run` whole) are

    make install && make check

`efmir build nandsr_x1` renders the schematic with xschem, runs the layout source in Magic (GDS and LEF into `build/`), then calls `signoff extract` and `signoff run --only drc,abutment,lvs,pex,lef,original`, whose output and exit status it passes through unchanged. signoff judges every cell that `signoff/efmir.toml` names, so any other cell whose views are missing or older than its sources is built first, and the build says so.

`efmir lib` characterises every cell at the four corners of the specification and writes `build/lib/efmir__CORNER.lib`. It simulates the netlist that `signoff extract` wrote, with the kit's `libs.tech/combined` models, in one ngspice session per cell and corner (one thread each, `--jobs` sessions at once). For now each cell has its area, pins, the latch function, input capacitance and leakage per input state, and no timing tables.

| figure | how it is measured |
|---|---|
| input capacitance | charge drawn from the input source over the 5 ns after a 50 ps ramp, divided by the supply. `rise_capacitance` and `fall_capacitance` average the cell's edges of that direction, and `capacitance` is their mean |
| leakage per input state | DC power from the supplies and the inputs, in a copy of the cell held at that state. A state in which the storage pair can hold either value is solved with each node high in turn, and the two are averaged |
| cell leakage | mean over the input states |

`make block` places and routes `block/core32` with OpenROAD-flow-scripts on the sky130hs platform into `build/block/`, and signoff's routed check takes its final odb and GDS. The block holds eight latch_x1 on one enable and eight nandsr_x1 on one set and reset pair, one bit a row in the middle of the core, with the two outputs of each bit leaving on met3 at the same height on opposite edges. Only our cells and the hs tap and fill cells may be placed, because the kit ships no netlist of any other hs cell for routed LVS. The flow therefore starts from the netlist without synthesis, buffers no port, repairs no timing and inserts no antenna diode, and `place.tcl` marks every signal net don't-touch for the one `repair_design` that no setting skips.

`make views` copies the LEF and Liberty just built over the committed `lef/` and `lib/`, which signoff compares with the rebuilt ones.

## Tools

The flow uses xschem, Magic, netgen, ngspice, KLayout, OpenSTA, OpenROAD-flow-scripts (`$FLOW_HOME`), Icarus Verilog and the sky130A PDK under `$PDK_ROOT`, all installed on the machine image, and Python 3.11 with click and pytest. Every tool that the brief names is installed here, so none is replaced.
