import argparse
import math
import os
import sys
from pathlib import Path

from neroma import delivery, kits, pending, playback, realise
from neroma.parasitics import spice
from neroma.parasitics.network import NetworkError
from neroma.reduction import order


def _bench(arguments):
    from neroma import characterise, study

    if arguments.name == "single":
        study.bench_single(arguments.kit, corner=arguments.corner, jobs=arguments.jobs)
        return 0
    if arguments.name == "bus":
        study.bench_bus(arguments.kit, corner=arguments.corner, jobs=arguments.jobs)
        return 0
    if arguments.name == "path":
        study.bench_path(arguments.kit, corner=arguments.corner, jobs=arguments.jobs)
        return 0
    return characterise.bench_kit_tables(arguments.kit, arguments.corner, arguments.jobs)


def _study(arguments):
    from neroma import study

    study.run(arguments.sample, arguments.run, arguments.jobs, arguments.corner, keep=arguments.keep,
              kit_names=arguments.kit)
    return 0


def _steps(arguments):
    from neroma import steps

    found = steps.run(arguments.sample, arguments.run, arguments.points, arguments.jobs, kit_names=arguments.kit,
                      corners=arguments.corner)
    best = steps.chosen(found)
    print(f"neroma: chosen N = {best}" if best is not None else "neroma: no step rule meets the agreement")
    return 0 if best is not None else 1


def _nets(text):
    try:
        counts = tuple(int(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of port counts such as 2,2") from None
    if not counts or min(counts) < 1:
        raise argparse.ArgumentTypeError(f"{text!r}: every net has one port or more")
    return counts


def _model(arguments):
    from neroma.parasitics import reader

    network, _ = reader.read(arguments.netlist, arguments.net or (), arguments.nets or ())
    print(network.describe())
    if arguments.method == "elmore":
        if arguments.pin_capacitance is None:
            print("neroma: an Elmore model needs the receivers' pin capacitance (--pin-capacitance)", file=sys.stderr)
            return 2
        return _written(network, playback.elmore_model(network, arguments.pin_capacitance, f"{network.name}_elmore"),
                        arguments.out)
    found = delivery.deliver(network, q_max=arguments.q_max)
    if found.search.tried:
        print(f"{network.name}: {found.search.describe()}")
    if arguments.method == "arnoldi":
        return _written(network, playback.arnoldi_model(found, f"{network.name}_arnoldi"), arguments.out)
    if arguments.method == "awe":
        built = playback.awe_model(found, f"{network.name}_awe")
        for note in built.notes:
            print(f"{network.name}: AWE {note}")
        return _written(network, built, arguments.out)
    if found.problem:
        print(f"neroma: {found.describe()}", file=sys.stderr)
        return 1
    _agreement(network, found.agreement)
    print(found.describe())
    if found.record:
        for line in found.record.lines():
            print(line)
    if arguments.out:
        how = f"delivered as itself, {found.itself}" if found.itself else f"PRIMA model at q={found.order}"
        Path(arguments.out).write_text(f"* {network.name} {how}, written by neroma model\n" + found.text)
    return _verdict(network, found.record)


def _written(network, built, out):
    """Prints the record of an Elmore, AWE or block Arnoldi model and writes its subcircuit."""
    if not built.text:
        print(f"neroma: {network.name}: no {built.method} model, {built.problem}", file=sys.stderr)
        return 1
    print(f"{network.name}: {built.method} model of order {built.order}, {built.states} states and {built.cards} cards "
          f"against the net's own {delivery.internal_states(network)} and {playback.cards(spice.write(network))}")
    _agreement(network, built.agreement)
    for line in built.record.lines():
        print(line)
    if out:
        Path(out).write_text(f"* {network.name} {built.method} model of order {built.order}, written by neroma model\n"
                             + built.text)
    return _verdict(network, built.record)


def _agreement(network, agreement):
    """The pole-residue form's error against the model, beside its limit, where the model was split."""
    if not math.isnan(agreement):
        print(f"{network.name}: realisation agreement {agreement:.3g} against the limit {realise.AGREEMENT:g}")


def _verdict(network, record):
    if record and not record.passed:
        print(f"neroma: {network.name}: the passivity record fails on {', '.join(record.failures())}",
              file=sys.stderr)
        return 1
    return 0


def _compare(arguments):
    from neroma import compare

    rows, path, notes = compare.run(arguments.netlist, arguments.kit, arguments.corner, arguments.driver,
                                    arguments.receiver, arguments.net or (), arguments.nets or (),
                                    arguments.slew * 1e-12, arguments.out, arguments.jobs, arguments.keep,
                                    arguments.methods)
    print(compare.table(rows))
    for line in compare.messages(rows) + notes:
        print(f"neroma: {line}")
    print(f"neroma: {len(rows)} rows written to {path}")
    for line in compare.summary(rows):
        print(f"neroma: {line}")
    return 0


def _nets_of(arguments):
    from neroma.parasitics import spef

    found = spef.load(arguments.spef)
    for name, section in found.nets.items():
        conn, _ = found.parse(name)
        print(f"{name}  {len(conn)} pins  {section.total * 1e15:.6g} fF")
    return 0


def _pending(arguments):
    try:
        rows = pending.read(arguments.list)
        results = pending.load_results(arguments.results)
        problems = pending.check(rows, results, pending.accuracy_specs(Path(arguments.list).parent))
    except pending.PendingError as error:
        print(f"neroma pending: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"neroma pending: {problem}")
    print(f"neroma pending: {len(rows)} rows, {len(pending.misses(rows))} misses, {len(problems)} problems")
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="neroma")
    commands = parser.add_subparsers(dest="command", required=True)

    bench = commands.add_parser("bench", help="a signoff bench: prints 'name = value' lines only")
    bench.add_argument("name", choices=["single", "bus", "path", "kit_tables"])
    bench.add_argument("--kit", required=True, help="the kit whose cells and nets the bench runs (sky130A, ihp-sg13g2)")
    bench.add_argument("--corner")
    bench.add_argument("--jobs", type=int)
    bench.set_defaults(handler=_bench)

    study = commands.add_parser("study", help="run a sample of cases and write results.csv and report.md")
    study.add_argument("--sample", default="ci")
    study.add_argument("--run", default="ci")
    study.add_argument("--kit", nargs="*", help="some kits of the sample (default: every kit)")
    study.add_argument("--corner", nargs="*", help="some corners of the kits chosen (default: every corner)")
    study.add_argument("--jobs", type=int)
    study.add_argument("--keep", action="store_true",
                       help="keep the raw files, and the written SPEF and Verilog of each stage, in the run folders")
    study.set_defaults(handler=_study)

    stepping = commands.add_parser("steps", help="the step study: every full net of a sample at a fixed 1 ps step "
                                                  "and at max(1 ps, window / N) for each N")
    stepping.add_argument("--sample", default="ci")
    stepping.add_argument("--run", default="ci")
    stepping.add_argument("--points", type=int, nargs="+", metavar="N", default=None,
                          help="the rules' points a window (default: 500 1000 1500 2000 3000 5000)")
    stepping.add_argument("--kit", nargs="*", help="some kits of the sample (default: every kit)")
    stepping.add_argument("--corner", nargs="*", help="some corners of the kits chosen (default: every corner)")
    stepping.add_argument("--jobs", type=int)
    stepping.set_defaults(handler=_steps)

    model = commands.add_parser("model", help="a reduced model of one netlist, its passivity record and subcircuit")
    model.add_argument("netlist", help="a SPICE netlist of R, C and L cards, or a SPEF file")
    model.add_argument("--out")
    model.add_argument("--method", choices=["prima", "arnoldi", "awe", "elmore"], default="prima",
                       help="PRIMA at the delivered order (default), block Arnoldi at the same order, AWE at its own "
                            "order, or Elmore")
    model.add_argument("--pin-capacitance", type=float, metavar="F",
                       help="pin capacitance of the receiver on every receiver port, in farads (Elmore only)")
    model.add_argument("--nets", type=_nets, metavar="COUNTS",
                       help="ports of each net in turn, driver first, where the netlist holds several nets "
                            "(a two-wire bus: 2,2)")
    model.add_argument("--net", action="append", metavar="NAME",
                       help="a net of a SPEF file; twice for two coupled nets read as one network")
    model.add_argument("--q-max", type=int, help=f"highest order tried (default: max({order.Q_MAX}, 4N))")
    model.set_defaults(handler=_model)

    compare = commands.add_parser("compare", help="one net played back with the full network and the four models "
                                                  "between the kit's cells, as a table and results.csv")
    compare.add_argument("netlist", help="a SPICE netlist of R, C and L cards, or a SPEF file")
    compare.add_argument("--kit", required=True)
    compare.add_argument("--corner", required=True)
    compare.add_argument("--driver", required=True, help="the driving cell (buf_2 or its full name)")
    compare.add_argument("--receiver", required=True, help="the cell at every sink")
    compare.add_argument("--net", action="append", metavar="NAME",
                         help="a net of the SPEF file; twice for two coupled nets played back as a bus")
    compare.add_argument("--nets", type=_nets, metavar="COUNTS",
                         help="ports of each net in turn where a SPICE netlist holds two nets (a bus: 2,2)")
    compare.add_argument("--slew", type=float, default=50.0, metavar="PS",
                         help="input slew between the Liberty slew thresholds, in ps (default 50)")
    compare.add_argument("--out", help="folder of results.csv and the run folders (default build/compare/NET)")
    compare.add_argument("--jobs", type=int)
    compare.add_argument("--keep", action="store_true", help="keep the raw files and the written SPEF")
    compare.add_argument("--methods", nargs="+", metavar="METHOD",
                         help="the models and OpenSTA calculators to run (default: all of elmore, awe, arnoldi, "
                              "prima and sta_ with each calculator's name)")
    compare.set_defaults(handler=_compare)

    listing = commands.add_parser("nets", help="the nets of a SPEF file with their pin counts and totals")
    listing.add_argument("spef")
    listing.set_defaults(handler=_nets_of)

    check = commands.add_parser("pending", help="check signoff/pending against the CI study")
    check.add_argument("--check", action="store_true", required=True)
    check.add_argument("--list", default=str(pending.LIST))
    check.add_argument("--results", default="build/study/ci/results.csv")
    check.set_defaults(handler=_pending)

    arguments = parser.parse_args(argv)
    from neroma import characterise, compare, liberty, modelsets, steps, study
    from neroma.benches import loop
    from neroma.layout import extract
    from neroma.reduction import krylov
    from neroma.sta.annotation import StaError

    try:
        return arguments.handler(arguments)
    except (NetworkError, kits.KitError, liberty.LibertyError, study.StudyError, extract.ExtractError,
            modelsets.ModelSetError, compare.CompareError, steps.StepStudyError, FileNotFoundError) as error:
        print(f"neroma: {error}", file=sys.stderr)
        return 2
    except (loop.ReferenceFailed, characterise.SimulationError, realise.RealisationError,
            krylov.ReductionError, StaError) as error:
        # a reference run that fails leaves no figure to trust, and OpenSTA's step fails on what it can't time
        print(f"neroma: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        # the cases that ended before the interrupt are in results.csv already; a case still running may hold runs
        # that the interrupt cut short, so it is not written
        print("neroma: stopped by an interrupt; results.csv holds every case that had ended and none that was still "
              "running", file=sys.stderr)
        return 130
    except BrokenPipeError:
        # the reader of the output, such as head, closed it
        sys.stderr.close()
        return 0
    except Exception as error:
        if os.environ.get("NEROMA_TRACEBACK"):
            raise
        print(f"neroma: internal error, {type(error).__name__}: {error} (NEROMA_TRACEBACK=1 shows where)",
              file=sys.stderr)
        return 3
