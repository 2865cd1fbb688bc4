# ==============================================================================
# cli.py  coast-sizer command line
# ==============================================================================
import argparse
import shlex
import sys
import time
from pathlib import Path

from coast_sizer import cellbench, cells, kit, proof, proxy, readback, spice
from coast_sizer import design as design_file
from coast_sizer.cells import lpf_bench, lpf_datasheet, lpf_shares
from coast_sizer.filter import cell, emit, problem, sizing
from coast_sizer.models import fit, flicker, mismatch, report


def _netlist(args):
    design = design_file.load(args.design)
    name = args.name or args.cell
    if args.cell in cells.CELLS:
        path = Path(args.out)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(cells.module(args.cell).lines(design, args.cell)) + "\n")
    else:
        path = emit.write_gm_cell(design, args.out, n=args.n, name=name, cell_name=args.cell)
    print(f"wrote {path}")


def _corners(args):
    corners = kit.corners(args.corners_file)
    if args.corners:
        unknown = set(args.corners) - set(corners)
        if unknown:
            raise design_file.DesignError(f"unknown corner {', '.join(sorted(unknown))}")
        corners = {name: corners[name] for name in args.corners}
    return corners


GM_ROLES = ("gm_cell", "gm_int")
GM_OPTIONS = {"mismatch": ["tt"], "samples": 50, "vcmi": None}


def _bench(args):
    design = design_file.load(args.design)
    netlist = args.netlist or f"cells/{args.cell}.spice"
    folder = Path(args.out) / f"{args.cell}_{args.view}"
    if args.cell in GM_ROLES and args.figures:
        raise design_file.DesignError(f"{args.cell} has no datasheet plots")
    if args.cell in GM_ROLES:
        figures, checks = _gm_bench(args, design, netlist, folder)
    else:
        if any(getattr(args, option) is not None for option in GM_OPTIONS):
            raise design_file.DesignError(f"{args.cell} takes none of --mismatch, --samples and --vcmi, "
                                          f"which are for {' and '.join(GM_ROLES)}")
        module = cells.module(args.cell)
        figures, checks = module.characterise(design, args.cell, netlist, _corners(args), folder, workers=args.jobs)
    command = "coast-sizer " + shlex.join(args.argv)
    report = cellbench.write_report(Path(args.out) / f"{args.cell}_{args.view}.md",
                                    f"{args.cell} on the {args.view} netlist", figures, checks, command)
    if args.figures:
        for path in cells.module(args.cell).plot(design, args.cell, folder, Path(args.figures)):
            print(f"wrote {path}")
    for check in checks:
        print(f"{'pass' if check.passed else 'MISS'}  {check.name}: {check.measured:.4g} "
              f"(expected {check.expected:.4g}, {check.limit})")
    print(f"wrote {report}")
    return 0 if all(check.passed for check in checks) else 1


def _gm_bench(args, design, netlist, folder):
    options = {option: default if getattr(args, option) is None else getattr(args, option)
               for option, default in GM_OPTIONS.items()}
    corners = _corners(args)
    mismatch = [name for name in options["mismatch"] if name in corners]
    return cellbench.characterise(
        design, netlist, corners, folder, workers=args.jobs, mismatch_corners=mismatch,
        seeds=range(1, options["samples"] + 1), vcm_in=options["vcmi"], name=args.cell)


def _characterise(args):
    start = time.perf_counter()
    design = design_file.load(args.design)
    data = readback.run(design, Path(args.netlists), kit.corners(args.corners_file), Path(args.runs),
                        workers=args.jobs)
    changes = []
    if args.compare:
        changes = readback.compare(readback.load(args.compare, tuple(data["corners"])), data)
        data["round"] = readback.round_summary(changes, args.compare)
    path = readback.write(data, args.out)
    print(f"measured {len(readback.CELLS)} cells at {', '.join(data['corners'])} "
          f"in {time.perf_counter() - start:.0f} s")
    print(f"wrote {path}")
    if not args.compare:
        return 0
    moved = [change for change in changes if change.moved]
    for change in moved:
        before = "none" if change.old is None else f"{change.old:.5g}"
        print(f"MOVED  {change.corner} {change.cell} {change.figure}: {before} to {change.new:.5g} "
              f"({100 * change.change:+.2f} %, tolerance {100 * change.tolerance:g} %)")
    print(f"{len(moved)} figures moved beyond their tolerance against {args.compare}")
    return 1 if moved else 0


def _fit(args):
    corners = kit.corners(args.corners_file)
    runs = Path(args.runs)
    fits = fit.run_fits(runs / "sweeps", corners, workers=args.jobs)
    pairs = mismatch.run_pairs(runs / "mismatch", workers=args.jobs)
    noise = flicker.run_flicker(runs / "flicker", workers=args.jobs, corners=corners)
    data = report.write(args.out, fits, pairs, noise)

    for device, length, corner, figure in report.misses(data):
        print(f"MISS  {device} {length} {corner}: {figure}")
    failed = [check for check in report.all_checks(data) if not check["passed"]]
    for check in failed:
        print(f"FAIL  {check['name']}")
    print(f"wrote {Path(args.out) / 'models' / 'fits.json'} and {Path(args.out) / 'doc' / 'fits.md'}")
    return 1 if failed else 0


def _size(args):
    start = time.perf_counter()
    chosen, other, processes, bounds = sizing.run(args.fits, args.corners_file, population=args.population,
                                                  generations=args.generations, cells_path=args.cells,
                                                  fresh=args.fresh)
    design_path, report_path = sizing.write(args.out, chosen, other, bounds, processes)
    wall = time.perf_counter() - start
    evaluations = sizing.evaluation_count(chosen, other)
    print(f"sized with {sizing._damping_name(chosen)} damping: {evaluations} model evaluations in {wall:.1f} s")
    print(f"wrote {design_path} and {report_path}")
    return 0


def _proxy(args):
    table = design_file.load(args.design)
    cells = args.cells or (8 if table.filter.get("damping") == "cell" else 6)
    results = proxy.run(args.design, Path(args.out), cells, corners=args.corners, workers=args.jobs)
    report = proxy.write_report(Path(args.out) / "proxy.md", results, "coast-sizer " + shlex.join(args.argv))
    for solver, figures in results["projected"].items():
        print(f"{solver}: {figures['sample_s']:.1f} s a sample, {figures['projected_s'] / 60:.1f} min for "
              f"{results['samples']} samples on {results['workers']} workers")
    print(f"wrote {report}")
    return 0


def _block_corners(args):
    design = design_file.load(args.design)
    path = lpf_bench.write(design, args.out, cells=args.cells, limits=args.corners_file,
                           folder=args.runs, workers=args.jobs)
    print(f"wrote {path}")
    return 0


def _shares(args):
    start = time.perf_counter()
    samples = lpf_shares.find_samples(args.runs)
    print(f"corners with samples in {args.runs}: {', '.join(samples)}")
    for corner, found in samples.items():
        sample, channel, offset = lpf_shares.worst(found)
        print(f"{corner}: worst of {len(found)} samples is {sample.name}, {offset:.6f} mV in {channel.upper()}")
    studies = lpf_shares.run(samples, args.out, lpf_shares.spiceinit_of(args.runs), workers=args.jobs)
    data = lpf_shares.summary(studies, args.runs, "coast-sizer " + shlex.join(args.argv))
    for corner in data["corners"]:
        print(f"{corner['corner']}: rerun on the rewritten models gives {corner['rerun_offset_mv']:.6f} mV "
              f"against signoff's {corner['offset_mv']:.6f} mV; the shares sum to {100 * corner['share_sum']:.1f} %")
    table, data_path = lpf_shares.write(data, args.table, args.json)
    print(f"{sum(len(study.groups) + 1 for study in studies)} ngspice runs in {time.perf_counter() - start:.0f} s")
    print(f"wrote {table} and {data_path}")
    return 0


def _datasheet(args):
    design = design_file.load(args.design)
    paths = lpf_datasheet.write(design, args.runs, args.shares, args.out, args.figures, args.made_by,
                                "coast-sizer " + shlex.join(args.argv))
    for path in paths:
        print(f"wrote {path}")
    return 0


def _proof(args):
    if args.short:
        outcome = proof.run_short(args.design, cells_folder=args.cells, folder=Path(args.runs) / "short",
                                  workers=args.jobs, limits=args.corners_file)
        print("\n".join(proof.lines(outcome)))
        for item in outcome.misses:
            print(f"proof: the sizer names {item.predicted} as the worst corner of "
                  f"{item.figure[len(proof.PICK):]}, ngspice finds {item.simulated}")
        return 1 if outcome.misses else 0

    outcome = proof.run_full(args.design, args.points, signoff=args.signoff, folder=args.runs, workers=args.jobs,
                             limits=args.corners_file, pending=args.pending, other_points=not args.chosen_only,
                             cells_folder=args.cells)
    print("\n".join(proof.lines(outcome)))
    sources = (f"`{Path(args.design).as_posix()}`, `{Path(args.points).as_posix()}` and the signoff run in "
               f"`{Path(args.signoff).as_posix()}`")
    print(f"wrote {proof.write(outcome, args.doc, sources, args.made_by)}")
    failed = proof.verdict(outcome)
    for line in failed:
        print(line, file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="coast-sizer")
    parser.add_argument("--design", default="design/lpf.json")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write a cell's schematic netlist")
    netlist.add_argument("--out", required=True)
    netlist.add_argument("--n", type=int, default=None, help="override N, for layout test cells")
    netlist.add_argument("--cell", default="gm_cell", help="cell of the design file")
    netlist.add_argument("--name", default=None, help="subcircuit name, the cell's own by default")
    netlist.set_defaults(run=_netlist)

    benches = commands.add_parser("bench", help="run the benches of a built cell")
    benches.add_argument("cell", help=", ".join((*GM_ROLES, *cells.CELLS)))
    benches.add_argument("--netlist", default=None, help="cells/CELL.spice by default")
    benches.add_argument("--view", default="schematic", help="name of the netlist's view, for the report")
    benches.add_argument("--corners-file", default=str(kit.LIMITS))
    benches.add_argument("--corners", type=lambda text: text.split(","), default=None)
    benches.add_argument("--mismatch", type=lambda text: text.split(",") if text else [], default=None,
                         help="corners with a mismatch run, comma separated (gm_cell and gm_int, tt by default)")
    benches.add_argument("--samples", type=int, default=None, help="mismatch samples (gm_cell and gm_int, 50)")
    benches.add_argument("--vcmi", type=float, default=None, help="input common mode, volts (gm_cell and gm_int)")
    benches.add_argument("--jobs", type=int, default=2)
    benches.add_argument("--out", default="build/bench")
    benches.add_argument("--figures", default=None, help="folder for the datasheet plots")
    benches.set_defaults(run=_bench)

    reading = commands.add_parser("characterise", help="measure the extracted cells and write the cells file")
    reading.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice")
    reading.add_argument("--out", default="models/cells.json")
    reading.add_argument("--runs", default="build/readback", help="folder of the ngspice runs")
    reading.add_argument("--corners-file", default=str(kit.LIMITS))
    reading.add_argument("--jobs", type=int, default=2)
    reading.add_argument("--compare", default=None,
                         help="cells file to compare with; exits 1 if a figure moved beyond its tolerance")
    reading.set_defaults(run=_characterise)

    fitting = commands.add_parser("fit", help="fit the compact models to the kit and write the error report")
    fitting.add_argument("--out", default=".", help="folder that receives models/ and doc/")
    fitting.add_argument("--runs", default="build/fit", help="folder of the ngspice runs")
    fitting.add_argument("--corners-file", default=str(kit.LIMITS))
    fitting.add_argument("--jobs", type=int, default=2)
    fitting.set_defaults(run=_fit)

    sizer = commands.add_parser("size", help="size the filter from the fits and write the design file")
    sizer.add_argument("--fits", default=str(cell.FITS))
    sizer.add_argument("--corners-file", default=str(kit.LIMITS))
    sizer.add_argument("--out", default=".", help="folder that receives design/ and doc/")
    sizer.add_argument("--population", type=int, default=sizing.POPULATION)
    sizer.add_argument("--generations", type=int, default=sizing.GENERATIONS)
    sizer.add_argument("--cells", default=str(problem.CELLS), help="characterisation of the built cells")
    sizer.add_argument("--fresh", action="store_true",
                       help="take NSGA-II's choice instead of the least move of the built point")
    sizer.set_defaults(run=_size)

    timing = commands.add_parser("proxy", help="time a proxy of the block's HBT count for the CI budget")
    timing.add_argument("--cells", type=int, default=None, help="cells a channel, from the damping by default")
    timing.add_argument("--corners", type=lambda text: text.split(","), default=list(proxy.CORNERS))
    timing.add_argument("--jobs", type=int, default=2)
    timing.add_argument("--out", default="build/proxy")
    timing.set_defaults(run=_proxy)

    block = commands.add_parser("corners", help="write the block benches' trim codes and nodesets")
    block.add_argument("--out", default="benches/lpf_corners.inc")
    block.add_argument("--cells", default="cells", help="folder of the cell netlists")
    block.add_argument("--corners-file", default=str(kit.LIMITS))
    block.add_argument("--runs", default="build/corners", help="folder of the ngspice runs")
    block.add_argument("--jobs", type=int, default=2)
    block.set_defaults(run=_block_corners)

    shares = commands.add_parser("shares", help="offset share of each device group at the worst mismatch samples")
    shares.add_argument("--runs", default="build/signoff/lpf/spec/mc", help="folder of signoff's mc samples")
    shares.add_argument("--out", default="build/shares", help="folder of the reruns and the model copy")
    shares.add_argument("--jobs", type=int, default=2)
    shares.add_argument("--table", default="build/shares/shares.md")
    shares.add_argument("--json", default="build/shares/shares.json")
    shares.set_defaults(run=_shares)

    variance = commands.add_parser("variance", help="sigma of each device group's offset over one corner's samples")
    lpf_shares.variance_arguments(variance)
    variance.set_defaults(run=lpf_shares.variance)

    sheet = commands.add_parser("datasheet", help="write the lpf_iq datasheet from a sign-off run")
    sheet.add_argument("--runs", default="build/signoff/lpf", help="signoff's build folder of the run")
    sheet.add_argument("--shares", default="build/shares/shares.json", help="offset shares, if the study was run")
    sheet.add_argument("--out", default="doc/lpf_iq.md")
    sheet.add_argument("--figures", default="doc/figures")
    sheet.add_argument("--run", dest="made_by", required=True,
                       help="the run that made the data, printed under each figure and table")
    sheet.set_defaults(run=_datasheet)

    checking = commands.add_parser("proof", help="the sizer's predictions against ngspice")
    checking.add_argument("--short", action="store_true",
                          help="the worst-corner picks of the corner, gain and noise alone, on the committed cells")
    checking.add_argument("--points", default="design/lpf_points.json", help="the other sized points")
    checking.add_argument("--signoff", default=str(proof.SIGNOFF), help="signoff's build folder of the run")
    checking.add_argument("--cells", default="cells", help="folder of the block's netlists, for the short form and the schematic read-back")
    checking.add_argument("--runs", default=str(proof.RUNS), help="folder of the ngspice runs")
    checking.add_argument("--doc", default="build/doc/proof.md")
    checking.add_argument("--pending", default=str(proof.PENDING))
    checking.add_argument("--chosen-only", action="store_true", help="leave out the other sized points")
    checking.add_argument("--run", dest="made_by", default=None,
                          help="the signoff run that made the figures, printed in the report")
    checking.add_argument("--corners-file", default=str(kit.LIMITS))
    checking.add_argument("--jobs", type=int, default=2)
    checking.set_defaults(run=_proof)

    args = parser.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        return args.run(args) or 0
    except (design_file.DesignError, cellbench.BenchError, spice.SimulationError, fit.FitError,
            flicker.FlickerError, problem.SizingError, proxy.ProxyError, lpf_shares.SharesError,
            lpf_datasheet.DatasheetError, readback.ReadbackError, proof.ProofError) as error:
        print(f"coast-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
