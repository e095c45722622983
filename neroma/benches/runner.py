from neroma.benches import bus, loop, path, stage
from neroma.playback import METHODS


def bench_of(case):
    """The bench that a case belongs to: the path, the bus where the case holds a victim, the stage otherwise."""
    if case.net == path.NET:
        return path
    return bus if case.victim else stage


def run_case(kit, case, folder, keep=False, methods=METHODS, points=loop.STEP_POINTS, progress=False):
    return bench_of(case).run_case(kit, case, folder, keep, methods, points, progress)


def run_all(kit, chosen, folder, jobs=None, keep=False, methods=METHODS, points=loop.STEP_POINTS, progress=False,
            done=None):
    """Every case on its own bench, in a pool of ngspice workers."""
    return loop.run_all(kit, chosen, folder, run_case, jobs, keep, methods, points, progress, done)
