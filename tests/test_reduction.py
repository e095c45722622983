import numpy as np
import pytest

from neroma import mna, passivity
from neroma.parasitics import spice
from neroma.reduction import elmore, krylov, order, prima

ONE_PORT = ".subckt one p\nR1 p m 1\nR2 m 0 1\nC1 m 0 1\n.ends\n"


def ladder(segments, resistance, capacitance, name="wire", ground=None):
    """A two-port RC line of equal pi sections; totals in ohms and farads."""
    nodes = ["near"] + [f"n{k}" for k in range(1, segments)] + ["far"]
    lines = [f".subckt {name} near far"]
    for k in range(segments):
        lines.append(f"R{k} {nodes[k]} {nodes[k + 1]} {resistance / segments}")
    for k, node in enumerate(nodes):
        share = capacitance / segments / (2 if k in (0, segments) else 1)
        lines.append(f"C{k} {node} 0 {share}")
    if ground:
        lines.append(f"Rg far 0 {ground}")
    lines.append(".ends")
    return spice.parse("\n".join(lines))


def test_arnoldi_one_port_pole_and_first_moment():
    # Y(s) = (1 + s) / (2 + s): the Hessenberg model must have its pole at -2 and M1 = +1/4
    system = mna.stamp(spice.parse(ONE_PORT))
    model = prima.block_arnoldi(system, 2)
    poles = passivity.poles(model)
    assert len(poles) == 1
    assert poles[0] == pytest.approx(-2.0, rel=1e-9, abs=0)
    first = model.moments(2, 1.0)[1][0, 0]
    assert first == pytest.approx(0.25, rel=1e-9, abs=0)


def test_prima_one_port_is_exact():
    system = mna.stamp(spice.parse(ONE_PORT))
    model = prima.prima(system, 2)
    for s in (0.0, 0.5j, 3.0 + 1j):
        assert model.admittance(s)[0, 0] == pytest.approx((1 + s) / (2 + s), rel=1e-12, abs=0)


def test_one_lu_and_q_back_substitutions(nets):
    system = mna.stamp(spice.read(nets / "long_m2.spice"))
    basis = krylov.arnoldi(system, 16)
    assert basis.order == 16
    assert basis.solves == 16
    assert np.allclose(basis.X.T @ basis.X, np.eye(16), atol=1e-10)


def test_small_network_deflates(nets):
    system = mna.stamp(spice.read(nets / "short_m1.spice"))
    basis = krylov.arnoldi(system, 64)
    assert basis.order <= system.size
    model = prima.prima(system, 64)
    assert model.notes and "closed" in model.notes[0]
    for frequency in (1e6, 1e9, 5e10):
        s = 2j * np.pi * frequency
        full = system.admittance(s)
        assert np.abs(model.admittance(s) - full).max() <= 1e-9 * np.abs(full).max()


def test_order_search_starts_at_2n_and_checks_row_sums():
    # wide 1 ohm, 50 fF wire: at q = N the model keeps no charge, which the entry criterion alone lets through
    network = ladder(20, 1.0, 50e-15)
    system = mna.stamp(network)
    basis = krylov.arnoldi(system, 2)
    model = prima.congruence(system, basis.X)
    band = order.frequencies()
    full = system.sweep(band)
    entry, rows = order.errors(full, model.sweep(band))
    assert entry <= order.TOLERANCE
    assert rows > order.TOLERANCE
    search = order.delivered_order(system)
    assert search.tried[0][0] == 4
    assert search.met
    assert search.tried[-1][2] <= order.TOLERANCE


def test_order_search_error_measures_in_both_orders():
    full = np.array([[[1.0, 0.5], [0.5, 1.0]], [[2.0, 1.0], [1.0, 2.0]]], dtype=complex)
    near = full.copy()
    near[1, 0, 0] = 2.02
    far = full.copy()
    far[0, 1, 1] = 1.03
    assert order.errors(full, near)[0] == pytest.approx(0.01, rel=1e-6, abs=0)
    assert order.errors(full, far)[0] == pytest.approx(0.015, rel=1e-6, abs=0)
    both = far.copy()
    both[1, 0, 0] = 2.02
    assert order.errors(full, both)[0] == pytest.approx(0.015, rel=1e-6, abs=0)


def test_order_search_just_past_the_tolerance():
    full = np.ones((3, 2, 2), dtype=complex)
    inside, outside = full.copy(), full.copy()
    inside[2, 0, 0] += 0.0099
    outside[2, 0, 0] += 0.0101
    assert order.errors(full, inside)[0] <= order.TOLERANCE < order.errors(full, outside)[0]


def test_net_that_misses_at_q_max_is_reported():
    system = mna.stamp(ladder(200, 2000.0, 400e-15))
    search = order.delivered_order(system, q_max=6)
    assert not search.met
    assert [q for q, _, _ in search.tried] == [4, 6]


def test_elmore_of_a_uniform_line():
    network = ladder(100, 1000.0, 100e-15)
    assert elmore.delays(network)["far"] == pytest.approx(0.5 * 1000.0 * 100e-15, rel=1e-12, abs=0)
    loaded = elmore.delays(network, {"far": 10e-15})["far"]
    assert loaded == pytest.approx(0.5 * 1000.0 * 100e-15 + 1000.0 * 10e-15, rel=1e-12, abs=0)


def _step_delay(text, name, folder):
    from neroma import measure, ngspice

    deck = "\n".join([f"* {name} behind 5 kohm", text, "Vs s 0 PWL(0 0 10p 0 11p 1)", "Rdrive s a 5k",
                      f"X1 a b {name}", ".tran 0.1p 2n", ".end"])
    run = ngspice.run(deck, folder)
    assert run.ok, run.message
    return measure.crossing(run.vectors["time"], run.vectors["v(b)"], 0.5, True) - 10.5e-12


@pytest.mark.ngspice
def test_order_search_case_in_the_time_domain(tmp_path):
    # the model that the entry criterion alone accepts at q = N loses the wire's whole charging delay
    from neroma import realise

    network = ladder(20, 1.0, 50e-15)
    system = mna.stamp(network)
    full = _step_delay(spice.write(network), network.name, tmp_path / "full")
    weak = prima.congruence(system, krylov.arnoldi(system, 2).X)
    delivered = prima.prima(system, order.delivered_order(system).order)
    lost = _step_delay(realise.subcircuit(realise.pole_residue(weak), "weak"), "weak", tmp_path / "weak")
    kept = _step_delay(realise.subcircuit(realise.pole_residue(delivered), "kept"), "kept", tmp_path / "kept")
    assert full == pytest.approx(np.log(2) * 5000 * 50e-15, rel=0.03, abs=0)
    assert full - lost > 150e-12
    assert kept == pytest.approx(full, rel=0.01, abs=0)


def test_row_sum_floor_just_past():
    # a row sum that is zero in the full model is judged against the floor of 1e-9 of the largest entry
    full = np.array([[[1.0, -1.0], [-1.0, 1.0]]], dtype=complex)
    inside, outside = full.copy(), full.copy()
    inside[0, 0, 0] += 0.9e-11
    outside[0, 0, 0] += 1.1e-11
    assert order.errors(full, inside)[1] == pytest.approx(0.009, rel=1e-3, abs=0)
    assert order.errors(full, outside)[1] == pytest.approx(0.011, rel=1e-3, abs=0)


def _zero_capacitor_line():
    """20 segments of 10 ohm; seven of the 21 node capacitors are zero and dropped (23 MNA states)."""
    nodes = ["near"] + [f"n{k}" for k in range(1, 20)] + ["far"]
    lines = [".subckt zeros near far"]
    lines += [f"R{k} {nodes[k]} {nodes[k + 1]} 10" for k in range(20)]
    lines += [f"C{k} {node} 0 {0 if k in (2, 5, 8, 11, 14, 17, 19) else 2e-15}" for k, node in enumerate(nodes)]
    return spice.parse("\n".join(lines + [".ends"]))


def test_krylov_space_closes_past_its_dimension():
    system = mna.stamp(_zero_capacitor_line())
    assert system.size == 23
    basis = krylov.arnoldi(system, 18)
    assert basis.order == 16
    assert np.abs(basis.X.T @ basis.X - np.eye(16)).max() < 1e-12
    band = order.frequencies()
    entry, rows = order.errors(system.sweep(band), prima.block_arnoldi(system, 18).sweep(band))
    assert entry < 1e-6 and rows < 1e-6


def _deflated(*columns):
    block = np.column_stack(columns)
    kept, _ = krylov._orthonormal(block, np.linalg.norm(block, axis=0))
    return kept.shape[1]


def test_deflation_just_past_its_limit():
    e = np.eye(4)
    assert _deflated(e[0], 1e-3 * (e[0] + 1.5e-12 * e[1])) == 2
    assert _deflated(e[0], 1e-3 * (e[0] + 0.5e-12 * e[1])) == 1


def test_deflation_is_judged_per_column():
    e = np.eye(4)
    # a genuine direction far smaller than its neighbour stays
    assert _deflated(e[0], 1e-14 * e[1]) == 2
    # a rounding-level remainder of a large column goes, whatever the smallest column of the block
    assert _deflated(e[0], 1e-6 * e[1], e[0] + 1e-13 * e[2]) == 2


def test_many_ports_get_their_2n():
    # a driver and 34 sinks: 2N = 70 is past the old q_max of 64
    sinks = [f"s{k}" for k in range(34)]
    lines = [f".subckt star drv {' '.join(sinks)}", "R0 drv hub 20", "C0 hub 0 5f"]
    for k, sink in enumerate(sinks):
        lines += [f"Ra{k} hub m{k} {30 + k}", f"Ca{k} m{k} 0 {1 + 0.1 * k}f", f"Rb{k} m{k} {sink} {40 + k}",
                  f"Cb{k} {sink} 0 {0.5 + 0.05 * k}f"]
    system = mna.stamp(spice.parse("\n".join(lines + [".ends"])))
    search = order.delivered_order(system)
    assert search.q_max == 4 * 35
    assert search.met
    assert search.itself or search.tried[0][0] == 70


def test_one_resistor_and_capacitor_is_delivered_as_itself():
    from neroma import delivery

    network = spice.parse(".subckt x a b\nR1 a b 10\nC1 b 0 1f\n.ends\n")
    found = delivery.deliver(network)
    assert found.search.dimension == 3 and found.itself and found.ok
    assert "closes at 3 columns" in found.describe()
    again = spice.parse(found.text)
    assert again.name == "x_prima" and again.ports == ["a", "b"]


def test_model_with_more_states_than_the_net_is_the_net():
    from neroma import delivery

    # six ports around three internal nodes
    lines = [".subckt star p1 p2 p3 p4 p5 p6", "R1 p1 i1 50", "R2 i1 i2 40", "R3 i2 i3 30", "R4 i1 p2 20",
             "R5 i1 p3 25", "R6 i2 p4 35", "R7 i3 p5 10", "R8 i3 p6 60"]
    lines += [f"C{k} {node} 0 {1 + 0.3 * k}f" for k, node in enumerate(["p1", "p2", "p3", "p4", "p5", "p6", "i1", "i2", "i3"])]
    found = delivery.deliver(spice.parse("\n".join(lines + [".ends"])))
    assert found.itself and found.model is None
    assert found.itself.startswith("its delivered order q=12 is not below the net's own 3 internal states")


def test_space_closing_exactly_at_2n_is_delivered_as_itself():
    from neroma import delivery

    found = delivery.deliver(spice.parse(".subckt y a b\nR1 a b 10\nC1 b 0 1f\nC2 a 0 2f\n.ends\n"))
    assert found.search.dimension == 4 and found.search.tried == []
    assert found.itself == "its Krylov space closes at 4 columns"


def test_entry_zero_over_the_band_has_no_error():
    # two ports with no path between them: Y12 is zero at every frequency in both models
    full = np.array([[[1.0, 0.0], [0.0, 2.0]], [[1.5, 0.0], [0.0, 2.5]]], dtype=complex)
    reduced = full.copy()
    reduced[1, 0, 0] = 1.503
    entry, rows = order.errors(full, reduced)
    assert entry == pytest.approx(0.002, rel=1e-6, abs=0)
    assert np.isfinite(rows)
