"""The efmir command."""

import dataclasses
import json
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import click

from efmir import build as builder
from efmir import delay_bound, sizing, size_table
from efmir import layout_offset as offsets
from efmir.cells import CELLS, UnknownCell, lookup
from efmir.characterise import CharacteriseError, characterise, combine, measure, parts
from efmir.corners import LIMITS, CornerError, read_corners, select
from efmir.liberty import LibertyError, lef_area, write_liberty
from efmir.mirror import UNITS, check_mirror
from efmir.mc import McError, Study, run_cli as run_study
from efmir.puf import FIT_INSTANCES, Conditions, PufError, kit_section, resolution
from efmir.reference import KIT_CELLS, HS_LIBERTY, ReferenceError, compare, device_models, extract, flow_file, kit_cell, summary
from efmir.verilog import VerilogError, resolution_default, write_verilog
from efmir.storage_cap import NetlistError, measure_pair, read_netlist


def resolve_cells(names, every: bool = False):
    if every:
        if names:
            raise click.UsageError("give cell names or --all, not both")
        return list(CELLS)
    if not names:
        raise click.UsageError("name at least one cell, or give --all")
    try:
        return [lookup(name) for name in names]
    except UnknownCell as error:
        raise click.BadParameter(str(error), param_hint="CELL") from None


@click.group()
@click.option("--root", type=click.Path(file_okay=False, path_type=Path), envvar="EFMIR_ROOT",
              help="Project root (default: found from the working folder). Also EFMIR_ROOT.")
@click.pass_context
def main(context, root):
    """EFMIR, PUF bit cells for SKY130."""
    context.obj = {"root": root}


@main.command()
@click.argument("cells", nargs=-1)
@click.option("--all", "every", is_flag=True, help="Build every cell of the registry.")
@click.option("--no-signoff", is_flag=True, help="Stop after the layout.")
@click.pass_context
def build(context, cells, every, no_signoff):
    """Netlist, draw and sign off CELL ..."""
    chosen = resolve_cells(cells, every)
    root = builder.project_root(context.obj["root"])
    status = builder.build(chosen, root, with_signoff=not no_signoff)
    context.exit(status)


@main.command()
@click.argument("cells", nargs=-1)
@click.option("--all", "every", is_flag=True, help="Measure every cell of the registry that has storage nodes.")
@click.pass_context
def storage(context, cells, every):
    """Storage-node capacitance match of CELL ... on the extracted netlist."""
    chosen = resolve_cells(cells, every)
    if every:
        chosen = [cell for cell in chosen if cell.storage_nodes]
    without = [cell.full_name for cell in chosen if not cell.storage_nodes]
    if without:
        raise click.BadParameter(f"{', '.join(without)} has no storage nodes", param_hint="CELL")
    root = builder.project_root(context.obj["root"])
    rows, failed = [], False
    for cell in chosen:
        path = root / "build" / "extracted" / f"{cell.full_name}.spice"
        try:
            circuit = read_netlist(path).circuit(cell.full_name)
            measurement = measure_pair(circuit, cell.storage_nodes)
        except NetlistError as error:
            click.echo(f"{cell.full_name}: {error}", err=True)
            failed = True
            continue
        failed = failed or not measurement.passed
        rows.append((cell, measurement))

    if rows:
        click.echo(f"{'cell':<18} {'node':>6} {'C fF':>9} {'node':>6} {'C fF':>9} {'diff fF':>9} {'limit fF':>9}  verdict")
    for cell, measurement in rows:
        (first, second), (first_ff, second_ff) = measurement.nodes, measurement.capacitances_ff
        verdict = "pass" if measurement.passed else "FAIL"
        click.echo(f"{cell.full_name:<18} {first:>6} {first_ff:>9.5f} {second:>6} {second_ff:>9.5f} "
                   f"{measurement.difference_ff:>9.5f} {measurement.limit_ff:>9.5f}  {verdict}")
    context.exit(1 if failed else 0)


@main.command()
@click.argument("cells", nargs=-1)
@click.option("--all", "every", is_flag=True, help="Compare every cell of the registry that has a map of mirrored nets.")
@click.option("--top", type=click.IntRange(min=1), default=3, show_default=True,
              help="Largest differences listed of each kind, per cell.")
@click.pass_context
def mirror(context, cells, every, top):
    """Capacitors, devices and diffusion of CELL ... against their mirror image on the extracted netlist."""
    chosen = resolve_cells(cells, every)
    if every:
        chosen = [cell for cell in chosen if cell.mirrored]
    root = builder.project_root(context.obj["root"])
    checks, failed = [], False
    for cell in chosen:
        path = root / "build" / "extracted" / f"{cell.full_name}.spice"
        try:
            if not cell.mirrored:
                raise NetlistError("the cell has no map of mirrored nets")
            circuit = read_netlist(path).circuit(cell.full_name)
            try:
                checks.append((cell, check_mirror(circuit, cell.mirrored, cell.supplies)))
            except NetlistError as error:
                raise NetlistError(f"{path}: {error}") from None
        except NetlistError as error:
            click.echo(f"{cell.full_name}: {error}", err=True)
            failed = True

    # Largest difference of each kind
    if checks:
        headings = [f"{kind} {unit}" for kind, unit in UNITS.items()]
        click.echo(f"{'cell':<18} " + " ".join(f"{heading:>16}" for heading in headings) + "  devices without mirror")
    for cell, check in checks:
        figures = check.figures()
        click.echo(f"{cell.full_name:<18} " + " ".join(f"{figures[kind]:>16.5f}" for kind in UNITS)
                   + f"  {figures['device']} of {len(check.devices)}")

    rows = [(cell, difference) for cell, check in checks for kind, found in check.largest(top).items()
            if kind in UNITS for difference in found]
    if rows:
        click.echo()
        click.echo(f"{'cell':<18} {'kind':<11} {'model':<10} {'nets':<20} {'value':>9} {'image':<20} {'value':>9} {'diff':>9}  unit")
    for cell, difference in rows:
        model = difference.model.removeprefix("sky130_fd_pr__") or "-"
        nets, image = ("-".join(side) for side in (difference.nets, difference.image))
        click.echo(f"{cell.full_name:<18} {difference.kind:<11} {model:<10} {nets:<20} {difference.values[0]:>9.5f} "
                   f"{image:<20} {difference.values[1]:>9.5f} {difference.size:>9.5f}  {difference.unit}")

    # Devices with no mirror, with the terminals their mirror would need
    unmatched = [(cell, match) for cell, check in checks for match in check.largest(top)["device"]]
    if unmatched:
        click.echo()
        click.echo(f"{'cell':<18} {'device':<7} {'model':<10} {'d g s b':<36} {'w':>6} {'l':>6}  mirror wanted (d g s b)")
    for cell, match in unmatched:
        device = match.device
        settings = dict(device.parameters)
        click.echo(f"{cell.full_name:<18} {device.name:<7} {device.model.removeprefix('sky130_fd_pr__'):<10} "
                   f"{' '.join(device.nodes):<36} {settings['w']:>6} {settings['l']:>6}  {' '.join(match.wanted)}")
    context.exit(1 if failed else 0)


@main.command()
@click.argument("cells", nargs=-1)
@click.option("--all", "every", is_flag=True, help="Every latch type of the registry and the arbiter.")
@click.option("--sigmas", type=click.Path(dir_okay=False, path_type=Path), default=str(offsets.SIGMAS), show_default=True,
              help="signoff's spec values, which hold the puf benches' sigma at each corner and sample.")
@click.option("--jobs", type=click.IntRange(min=1), default=len(os.sched_getaffinity(0)), show_default="the cores this process may use",
              help="ngspice sessions at once, one thread each.")
@click.option("--kit", default="sky130A", show_default=True, help="Process kit under PDK_ROOT.")
@click.pass_context
def offset(context, cells, every, sigmas, jobs, kit):
    """Layout offset of CELL ...: the nominal balance with both outputs open at every corner, at most
    0.015 of the puf bench's least sigma there."""
    chosen = resolve_cells(cells, every)
    if every:
        chosen = [cell for cell in chosen if cell.reset]
    root = builder.project_root(context.obj["root"])
    try:
        corners = read_corners(root / LIMITS)
    except CornerError as error:
        raise click.ClickException(str(error)) from None
    path = sigmas if sigmas.is_absolute() else root / sigmas

    def session(cell, corner):
        started = time.monotonic()
        found = offsets.balance(cell, root, corner, root / "build" / "offset" / cell.full_name / corner.name, kit)
        click.echo(f"[{cell.full_name}] {corner.name} {found.value:+.4f} {offsets.unit(cell)}, "
                   f"{time.monotonic() - started:.1f} s", err=True)
        return found

    verdicts, failed = [], False
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(cell, corner.name): pool.submit(session, cell, corner) for cell in chosen for corner in corners}
        for cell in chosen:
            balances = {}
            try:
                for corner in corners:
                    try:
                        balances[corner.name] = futures[cell, corner.name].result()
                    except (PufError, CharacteriseError) as error:
                        raise offsets.OffsetError(f"{cell.full_name} at {corner.name}: {error}") from None
                found = offsets.read_sigmas(path, cell)
                verdicts.append(offsets.judge(cell.full_name, [corner.name for corner in corners], balances, found,
                                              offsets.unit(cell)))
            except offsets.OffsetError as error:
                click.echo(f"{cell.full_name}: {error}", err=True)
                failed = True

    if verdicts:
        click.echo(f"{'cell':<18} {'corner':<14} {'balance':>9} {'sigma':>9} unit {'offset/sigma':>12} {'limit':>6}")
    for verdict in verdicts:
        for row in verdict.rows:
            own = "" if row.own is None else f"  (the arbiter's own {row.own:+.4f} {row.unit}, {abs(row.own) / row.sigma:.4f} sigma)"
            click.echo(f"{verdict.cell:<18} {row.corner:<14} {row.balance:>+9.4f} {row.sigma:>9.4f} {row.unit:<4} "
                       f"{row.in_sigma:>12.4f} {verdict.limit:>6}{own}")
    for verdict in verdicts:
        worst = verdict.worst
        listed = offsets.LISTED_MISSES.get(verdict.cell)
        if verdict.passed and listed:
            outcome = "pass, but it is a listed miss: take it off LISTED_MISSES"
            failed = True
        elif verdict.passed:
            outcome = "pass"
        elif listed:
            outcome = f"miss, listed: {listed}"
        else:
            outcome = "FAIL"
            failed = True
        click.echo(f"{verdict.cell}: worst {worst.in_sigma:.4f} sigma at {worst.corner}, {outcome}")
    context.exit(1 if failed else 0)


@main.command()
@click.option("--corner", "corner_names", multiple=True, help="Only this corner of the specification (repeatable).")
@click.option("--jobs", type=click.IntRange(min=1), default=len(os.sched_getaffinity(0)), show_default="the cores this process may use",
              help="ngspice sessions at once, one thread each.")
@click.option("--kit", default="sky130A", show_default=True, help="Process kit under PDK_ROOT.")
@click.pass_context
def lib(context, corner_names, jobs, kit):
    """Characterise every cell at each corner and write build/lib/efmir__CORNER.lib and build/verilog/CELL.v."""
    root = builder.project_root(context.obj["root"])
    try:
        specified = read_corners(root / LIMITS)
        corners = select(specified, corner_names)
        areas = {cell.full_name: lef_area(root / "build" / "lef" / f"{cell.full_name}.lef") for cell in CELLS}
    except (CornerError, LibertyError) as error:
        raise click.ClickException(str(error)) from None

    def session(cell, corner, part):
        started = time.monotonic()
        netlist = root / "build" / "extracted" / f"{cell.full_name}.spice"
        folder = root / "build" / "char" / cell.full_name / corner.name / part
        if part == "resolution":
            conditions = Conditions(corner.name, kit_section(kit, f"{corner.process}_mm"), corner.temp, corner.vdd)
            found = resolution(cell, conditions, netlist, folder, kit)[0]
        else:
            found = measure(cell, corner, netlist, folder, part, kit)
        click.echo(f"[{cell.full_name}] {corner.name} {part} took {time.monotonic() - started:.1f} s")
        return found

    # The resolution fits go first, because they are the longest sessions
    sessions = [(cell, corner, "resolution") for corner in corners for cell in CELLS if cell.reset]
    sessions += [(cell, corner, part) for corner in corners for cell in CELLS for part in parts(cell)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(session, *key) for key in sessions}
        measured, errors = {}, []
        for key, future in futures.items():
            try:
                measured[key] = future.result()
            except (CharacteriseError, PufError) as error:
                errors.append(f"{key[0].full_name} at {key[1].name}, {key[2]}: {error}")
    if errors:
        raise click.ClickException("\n".join(errors))

    results, fits = [], {}
    for corner in corners:
        for cell in CELLS:
            try:
                result = combine(cell, corner, [measured[cell, corner, part] for part in parts(cell)])
            except CharacteriseError as error:
                errors.append(str(error))
                continue
            if cell.reset:
                fit = measured[cell, corner, "resolution"]
                result.resolution_ns = fit.resolution_ns
                fits.setdefault(cell.full_name, {})[corner.name] = {
                    **dataclasses.asdict(fit), "instances": FIT_INSTANCES, "load_pf": cell.loads[-1]}
            results.append(result)
    if errors:
        raise click.ClickException("\n".join(errors))

    try:
        for corner in corners:
            path = root / "build" / "lib" / f"efmir__{corner.name}.lib"
            write_liberty(path, corner, [result for result in results if result.corner == corner], areas)
            click.echo(f"wrote {path.relative_to(root)}")
        path = root / "build" / "lib" / "resolution.json"
        path.write_text(json.dumps(fits, indent=2, sort_keys=True) + "\n")
        click.echo(f"wrote {path.relative_to(root)}")
    except LibertyError as error:
        raise click.ClickException(str(error)) from None

    # Verilog delays come from the typical corner only, but the default of a
    # model's RESOLUTION_NS must cover every corner of the specification
    try:
        defaults = {}
        for name, found in fits.items():
            times = {corner: fit["resolution_ns"] for corner, fit in found.items()}
            defaults[name] = resolution_default(times, [corner.name for corner in specified], name)
        typical = [result for result in results if result.corner.process == "tt"]
        if not typical:
            click.echo("Verilog not written: no tt corner was characterised in this run")
        for result in typical:
            path = root / "build" / "verilog" / f"{result.cell.full_name}.v"
            write_verilog(path, root / result.cell.folder / f"{result.cell.full_name}.v", result,
                          defaults.get(result.cell.full_name))
            click.echo(f"wrote {path.relative_to(root)}")
    except VerilogError as error:
        raise click.ClickException(f"Verilog not written: {error}") from None


@main.command()
@click.argument("cell")
@click.option("--corner", "process", required=True, help="Process corner: tt, ss, ff, sf or fs.")
@click.option("--temp", type=float, required=True, help="Temperature in C.")
@click.option("--vdd", type=float, required=True, help="Supply in V.")
@click.option("--instances", type=int, default=64, show_default=True, help="PUF instances (words).")
@click.option("--word", type=int, default=8, show_default=True,
              help="Bits of one word: cells of a latch type, or challenges of the arbiter's chain.")
@click.option("--stages", type=int, help="arbiter_x1 only: arbstage_x1 stages of the chain.  [default: 4]")
@click.option("--seed", type=int, default=1, show_default=True, help="The seed block: instance i takes seed (seed - 1) * instances + i + 1.")
@click.option("--extracted", is_flag=True, help="Simulate the netlist that signoff extract writes, not the schematic's.")
@click.option("--kit", default="sky130A", show_default=True, help="Process kit under PDK_ROOT.")
@click.pass_context
def mc(context, cell, process, temp, vdd, instances, word, stages, seed, extracted, kit):
    """Bias, stability, uniqueness and offset over sigma of CELL's words under mismatch, with enrolment at tt, 25 C, 1.8 V."""
    try:
        chosen = lookup(cell)
    except UnknownCell as error:
        raise click.BadParameter(str(error), param_hint="CELL") from None
    root = builder.project_root(context.obj["root"])
    study = Study(chosen, process, temp, vdd, instances, word, seed, extracted, stages)
    try:
        run_study(study, root, kit, click.echo)
    except McError as error:
        raise click.ClickException(str(error)) from None


@main.command()
@click.argument("cell")
@click.option("--algo", type=click.Choice(["pso", "abc"]), required=True, help="Particle swarm or artificial bee colony.")
@click.option("--particles", type=click.IntRange(min=2), default=20, show_default=True, help="PSO: particles.")
@click.option("--sources", type=click.IntRange(min=2), default=20, show_default=True, help="ABC: food sources.")
@click.option("--limit", type=click.IntRange(min=1), default=100, show_default=True, help="ABC: trials before a scout.")
@click.option("--epochs", type=click.IntRange(min=0), default=40, show_default=True)
@click.option("--stop-after", type=click.IntRange(min=0), help="Stop after this many epochs of the schedule of --epochs.")
@click.option("--seed", type=int, default=3, show_default=True, help="Seed of the optimiser's one generator.")
@click.option("--instances", type=click.IntRange(min=2), default=sizing.INSTANCES, show_default=True,
              help="Single-bit mismatch instances of the objective.")
@click.option("--jobs", type=click.IntRange(min=1), default=len(os.sched_getaffinity(0)), show_default="the cores this process may use",
              help="Candidates at once, one ngspice session each.")
@click.option("--rescore", is_flag=True, help=f"Then draw the best sizes with efmir build and score both extracted "
              f"netlists on {sizing.RESCORE_INSTANCES} unseen instances.")
@click.option("--kit", default="sky130A", show_default=True, help="Process kit under PDK_ROOT.")
@click.pass_context
def size(context, cell, algo, particles, sources, limit, epochs, stop_after, seed, instances, jobs, rescore, kit):
    """Size CELL for the worst expected flip rate over the sizing conditions, and write the best sizes into
    its size table and schematic."""
    try:
        chosen = lookup(cell)
    except UnknownCell as error:
        raise click.BadParameter(str(error), param_hint="CELL") from None
    root = builder.project_root(context.obj["root"])
    population = particles if algo == "pso" else sources
    command = " ".join(["efmir size", chosen.name, "--algo", algo,
                        f"--particles {particles}" if algo == "pso" else f"--sources {sources} --limit {limit}",
                        f"--epochs {epochs}", *([f"--stop-after {stop_after}"] if stop_after is not None else []),
                        f"--seed {seed}", *([f"--instances {instances}"] if instances != sizing.INSTANCES else [])])
    extracted = root / "build" / "extracted" / f"{chosen.full_name}.spice"
    kept = root / "build" / "size" / f"{chosen.full_name}-{algo}-s{seed}-initial.spice"
    if rescore:
        if not extracted.is_file():
            raise click.ClickException(f"--rescore needs {extracted.relative_to(root)}: run efmir build {chosen.name} first")
        kept.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(extracted, kept)
    try:
        run = sizing.run_size(chosen, root, algo, population, epochs, seed, limit, instances, jobs, kit, click.echo,
                              sizing.slow_delays(root), delay_bound.bound, delay_bound.judge, stop_after)
    except (sizing.SizingError, size_table.SizeError, PufError, CharacteriseError, delay_bound.DelayBoundError) as error:
        raise click.ClickException(str(error)) from None
    path = root / "runs" / "size" / f"{chosen.full_name}-{algo}-s{seed}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = sizing.report(chosen, run, seed, population, epochs, instances, command + (" --rescore" if rescore else ""),
                         stop_after)
    path.write_text(text)
    if run.uncovered:
        raise click.ClickException(f"wrote {path.relative_to(root)}, but the best sizing is worst at {run.uncovered}, "
                                   "where the search never ran, so its sizes are not written")

    # best sizes into the table and the schematic
    table = root / chosen.folder / "sizes.toml"
    try:
        best = size_table.apply(size_table.read_table(table), run.variables, run.best)
        size_table.write_table(table, best)
        size_table.write_schematic(root / chosen.folder / f"{chosen.full_name}.sch", best)
    except size_table.SizeError as error:
        raise click.ClickException(str(error)) from None
    click.echo(f"wrote {path.relative_to(root)}; best sizes written into {chosen.folder}")
    if not rescore:
        click.echo(f"run efmir build {chosen.name} to draw them")
        return

    # The best sizes drawn and extracted, then both netlists scored again. The committed LEF is
    # stale until the sizes are adopted, so signoff's checks wait for efmir build then.
    if builder.build([chosen], root, with_signoff=False):
        raise click.ClickException(f"efmir build {chosen.name} failed")
    tool = builder.find_tools(["signoff"])["signoff"]
    if subprocess.run([tool, "extract", builder.SIGNOFF_CONFIG, chosen.full_name], cwd=root).returncode:
        raise click.ClickException(f"signoff extract {chosen.full_name} failed")
    names = dict.fromkeys([run.initial_all.worst[0], run.best_all.worst[0]])
    conditions = [condition for condition in sizing.sizing_conditions() if condition.name in names]
    try:
        found = sizing.rescore(chosen, (kept, extracted), conditions, root / "build" / "size" / f"{chosen.full_name}-{algo}-s{seed}-rescore",
                               kit, jobs)
    except (sizing.SizingError, PufError, CharacteriseError) as error:
        raise click.ClickException(str(error)) from None
    path.write_text(text + "\n" + sizing.rescore_report(found))
    click.echo(f"re-scored into {path.relative_to(root)}")


@main.command()
@click.option("--cell", "names", multiple=True, default=list(KIT_CELLS), show_default=True, help="hs kit cell (repeatable).")
@click.option("--kit", default="sky130A", show_default=True, help="Process kit under PDK_ROOT.")
@click.pass_context
def reference(context, names, kit):
    """Characterise hs kit cells from the platform GDS and print their tables beside the hs Liberty at tt."""
    root = builder.project_root(context.obj["root"])
    try:
        corner = next(corner for corner in read_corners(root / LIMITS) if corner.process == "tt")
        liberty = flow_file(HS_LIBERTY).read_text()
        for name in names:
            started = time.monotonic()
            folder = root / "build" / "reference" / name
            netlist = extract(name, root, folder)
            cell = kit_cell(name, netlist)
            result = characterise(cell, corner, netlist, folder, kit)
            rows = compare(result, liberty)

            devices = ", ".join(device_models(netlist))
            click.echo(f"{name} at {corner.name}, characterised in {time.monotonic() - started:.1f} s. "
                       f"Both sides simulate the kit's own devices ({devices}).")
            click.echo(f"{'table':<16} {'arc':<6} {'slew ns':>8} {'load pF':>8} {'ours ps':>9} {'hs ps':>9} {'error %':>8}")
            for row in rows:
                if row.kind.startswith("cell_"):
                    click.echo(f"{row.kind:<16} {row.related + '-' + row.pin:<6} {row.slew_ns:>8g} {row.load_pf:>8g} "
                               f"{row.ours_ns * 1e3:>9.1f} {row.kit_ns * 1e3:>9.1f} {row.error_pct:>8.2f}")
            for label, kinds in (("delays", ("cell_rise", "cell_fall")), ("transitions", ("rise_transition", "fall_transition"))):
                chosen = [row for row in rows if row.kind in kinds]
                median, worst = summary(chosen)
                widest = max(chosen, key=lambda row: abs(row.ours_ns - row.kit_ns))
                click.echo(f"{name} {label}: median error {median:.2f} %, worst {worst.error_pct:+.2f} % "
                           f"({worst.kind} at slew {worst.slew_ns:g} ns, load {worst.load_pf:g} pF); largest difference "
                           f"{(widest.ours_ns - widest.kit_ns) * 1e3:+.1f} ps ({widest.kind} at slew {widest.slew_ns:g} ns, "
                           f"load {widest.load_pf:g} pF)")
    except (CornerError, ReferenceError, CharacteriseError) as error:
        raise click.ClickException(str(error)) from None
    except StopIteration:
        raise click.ClickException(f"{LIMITS} names no tt corner") from None
