from neroma.benches import bus, loop, stage
from neroma.playback import METHODS


def run_case(kit, case, folder, keep=False, methods=METHODS, points=loop.STEP_POINTS, progress=False):
    """A case on the bench that it belongs to: the bus where the case holds a victim, the stage otherwise."""
    bench = bus if case.victim else stage
    return bench.run_case(kit, case, folder, keep, methods, points, progress)


def run_all(kit, chosen, folder, jobs=None, keep=False, methods=METHODS, points=loop.STEP_POINTS, progress=False,
            done=None):
    """Every case on its own bench, in a pool of ngspice workers."""
    return loop.run_all(kit, chosen, folder, run_case, jobs, keep, methods, points, progress, done)
