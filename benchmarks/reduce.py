"""PRIMA reduction time of a 100 000-node RC ladder at q = 64, against one bare LU and q back-substitutions."""
import argparse
import resource
import time

import numpy as np
import scipy.sparse.linalg as sparse_linalg

from neroma import mna
from neroma.parasitics.network import Element, Network
from neroma.reduction import prima


def ladder(nodes, resistance=0.5, capacitance=0.2e-15):
    names = ["near"] + [f"n{k}" for k in range(1, nodes - 1)] + ["far"]
    elements = [Element("R", f"R{k}", names[k], names[k + 1], resistance) for k in range(nodes - 1)]
    elements += [Element("C", f"C{k}", name, "0", capacitance) for k, name in enumerate(names)]
    return Network("ladder", elements, ["near", "far"], "benchmark")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nodes", type=int, default=100_000)
    parser.add_argument("--order", type=int, default=64)
    arguments = parser.parse_args()

    system = mna.stamp(ladder(arguments.nodes))

    # bare cost: one LU and q back-substitutions
    started = time.perf_counter()
    lu = sparse_linalg.splu(system.G.tocsc())
    right = np.random.default_rng(1).standard_normal((system.size, 1))
    for _ in range(arguments.order):
        lu.solve(right)
    bare = time.perf_counter() - started

    started = time.perf_counter()
    model = prima.prima(system, arguments.order)
    reduction = time.perf_counter() - started

    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    print(f"nodes = {len(system.nodes)}")
    print(f"order = {model.order}")
    print(f"reduction_s = {reduction:.3f}")
    print(f"bare_lu_and_solves_s = {bare:.3f}")
    print(f"ratio = {reduction / bare:.2f}")
    print(f"peak_memory_mb = {peak:.0f}")


if __name__ == "__main__":
    main()
