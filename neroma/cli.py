import argparse
import sys
from pathlib import Path

from neroma import kits, passivity, pending, realise
from neroma import mna as mna_module
from neroma.parasitics import spice
from neroma.parasitics.network import NetworkError
from neroma.reduction import order, prima


def _bench(arguments):
    from neroma import characterise, study

    if arguments.name == "single":
        study.bench_single(corner=arguments.corner, jobs=arguments.jobs)
        return 0
    return characterise.bench_kit_tables("sky130A", arguments.corner, arguments.jobs)


def _study(arguments):
    from neroma import study

    study.run(arguments.sample, arguments.run, arguments.jobs, arguments.corner, keep=arguments.keep)
    return 0


def _model(arguments):
    try:
        network = spice.read(arguments.netlist)
    except NetworkError as error:
        print(f"neroma: {error}", file=sys.stderr)
        return 2
    system = mna_module.stamp(network)
    search = order.delivered_order(system, q_max=arguments.q_max)
    print(f"{network.name}: {len(network.ports)} ports, {len(system.nodes)} nodes; {search.describe()}")
    if not search.met:
        print(f"{network.name}: no order up to {arguments.q_max} meets the band criterion", file=sys.stderr)
        return 1
    model = prima.prima(system, search.order)
    for line in passivity.check(model).lines():
        print(line)
    text = realise.subcircuit(realise.pole_residue(model), f"{network.name}_prima")
    if arguments.out:
        Path(arguments.out).write_text(f"* PRIMA model of {network.name} at q={search.order}, written by neroma model\n" + text)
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
    bench.add_argument("name", choices=["single", "kit_tables"])
    bench.add_argument("--corner")
    bench.add_argument("--jobs", type=int)
    bench.set_defaults(handler=_bench)

    study = commands.add_parser("study", help="run a sample of cases and write results.csv and report.md")
    study.add_argument("--sample", default="ci")
    study.add_argument("--run", default="ci")
    study.add_argument("--corner", nargs="*")
    study.add_argument("--jobs", type=int)
    study.add_argument("--keep", action="store_true", help="keep the raw files in the run folders")
    study.set_defaults(handler=_study)

    model = commands.add_parser("model", help="delivered PRIMA order, passivity record and subcircuit of one netlist")
    model.add_argument("netlist")
    model.add_argument("--out")
    model.add_argument("--q-max", type=int, default=order.Q_MAX)
    model.set_defaults(handler=_model)

    check = commands.add_parser("pending", help="check signoff/pending against the CI study")
    check.add_argument("--check", action="store_true", required=True)
    check.add_argument("--list", default=str(pending.LIST))
    check.add_argument("--results", default="build/study/ci/results.csv")
    check.set_defaults(handler=_pending)

    arguments = parser.parse_args(argv)
    from neroma import characterise, stage

    try:
        return arguments.handler(arguments)
    except kits.KitError as error:
        print(f"neroma: {error}", file=sys.stderr)
        return 2
    except (stage.ReferenceFailed, characterise.SimulationError) as error:
        # a reference run that fails leaves no figure to trust
        print(f"neroma: {error}", file=sys.stderr)
        return 1
