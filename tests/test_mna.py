import numpy as np
import pytest

from neroma import mna, ngspice
from neroma.parasitics import spice


def expect(condition, what):
    if not condition:
        print(f"stamp differs: {what}")
    assert condition, f"stamp differs: {what}"


def test_grounded_r_and_c_at_one_port():
    network = spice.parse(".subckt one p\nR1 p 0 250\nC1 p 0 2p\n.ends\n")
    system = mna.stamp(network)
    for frequency in (0.0, 1e8, 3e9):
        omega = 2 * np.pi * frequency
        got = system.admittance(1j * omega)[0, 0]
        want = 1 / 250 + 1j * omega * 2e-12
        expect(abs(got - want) <= 1e-12 * abs(want), f"Y(j{omega:.3g}) = {got}, not 1/R + jwC = {want}")


def test_b_equals_l_and_definite(nets):
    for name in ("short_m1.spice", "long_m2.spice", "../../parasitics/rlc_ok.spice"):
        system = mna.stamp(spice.read(nets / name))
        expect(np.array_equal(system.B, system.L), f"{name}: B is not L")
        G = system.G.toarray()
        least = np.linalg.eigvalsh(G + G.T).min()
        expect(least >= -1e-12 * np.abs(G).max(), f"{name}: lambda_min(G + G^T) = {least:.3g}")
        C = system.C.toarray()
        least = np.linalg.eigvalsh((C + C.T) / 2).min()
        expect(least >= -1e-12 * np.abs(C).max(), f"{name}: lambda_min(C) = {least:.3g}")


def test_inductor_branch_sign():
    # series L to a grounded R: Y = 1 / (R + sL)
    network = spice.parse(".subckt l p\nL1 p m 2n\nR1 m 0 50\n.ends\n")
    system = mna.stamp(network)
    s = 2j * np.pi * 4e9
    got = system.admittance(s)[0, 0]
    want = 1 / (50 + s * 2e-9)
    expect(abs(got - want) <= 1e-12 * abs(want), f"Y = {got}, not 1/(R + sL) = {want}")


@pytest.mark.ngspice
def test_long_m2_against_ngspice_ac(nets, tmp_path):
    network = spice.read(nets / "long_m2.spice")
    frequency = 2e9
    deck = "\n".join([
        "* long_m2 port admittance, first column",
        spice.write(network),
        "Xnet a b long_m2",
        "V1 a 0 dc 0 ac 1",
        "V2 b 0 dc 0 ac 0",
        f".ac lin 1 {frequency} {frequency}",
        ".end",
    ])
    run = ngspice.run(deck, tmp_path / "ac")
    expect(run.ok, f"ngspice AC run failed: {run.message}")
    vectors = run.vectors

    def current(source):
        for name in (f"i({source})", f"{source}#branch"):
            if name in vectors:
                return complex(vectors[name][0])
        raise AssertionError(f"no current of {source} in {sorted(vectors)}")

    # ngspice counts a source current from its + terminal through the source, so the network draws minus that
    simulated = np.array([-current("v1"), -current("v2")])
    computed = mna.stamp(network).admittance(2j * np.pi * frequency)[:, 0]
    error = np.abs(simulated - computed).max() / np.abs(computed).max()
    expect(error <= 1e-6, f"Y(j2pi 2 GHz) column 1 {computed} against ngspice {simulated}, error {error:.3g}")
