import numpy as np
import pytest

from neroma import mna
from neroma.parasitics import spice
from neroma.reduction import krylov, order, prima

MATCHED = 1e-9
DIFFERS = 1e-7


def relative_errors(system, model, count):
    full = krylov.full_moments(system, count)
    reduced = model.moments(count, krylov.F_MAX * 2 * np.pi)
    return [float(np.linalg.norm(a - b) / np.linalg.norm(a)) for a, b in zip(full, reduced)]


def expect_moments(system, model, q, next_differs=True):
    matched = q // len(system.ports)
    errors = relative_errors(system, model, matched + 1)
    same = all(value <= MATCHED for value in errors[:matched])
    if not same:
        print(f"block moments differ: {model.method} q={q}: {', '.join(f'{value:.2g}' for value in errors)}")
    assert same, f"block moments differ: {errors}"
    if next_differs:
        assert errors[matched] >= DIFFERS, f"moment {matched} matches too, so the test can't fail: {errors}"


@pytest.mark.parametrize("method", ["prima", "arnoldi"])
def test_equation_42_at_the_delivered_order(nets, method):
    system = mna.stamp(spice.read(nets / "long_m2.spice"))
    q = order.delivered_order(system).order
    model = prima.prima(system, q) if method == "prima" else prima.block_arnoldi(system, q)
    expect_moments(system, model, q)


def test_equation_42_at_q_max(nets):
    # in SI units these moments would underflow long before the last one. At q = 64 the first unmatched
    # moment agrees too (4e-13), because the dominant poles are captured, so only the matched ones are asked for
    system = mna.stamp(spice.read(nets / "long_m2.spice"))
    expect_moments(system, prima.prima(system, order.Q_MAX), order.Q_MAX, next_differs=False)


@pytest.mark.parametrize("method", ["prima", "arnoldi"])
def test_equation_42_on_short_m1(nets, method):
    system = mna.stamp(spice.read(nets / "short_m1.spice"))
    model = prima.prima(system, 8) if method == "prima" else prima.block_arnoldi(system, 8)
    expect_moments(system, model, 8)


def test_nan_moments_fail(nets):
    system = mna.stamp(spice.read(nets / "short_m1.spice"))
    model = prima.prima(system, 4)
    model.C = model.C * np.nan
    with pytest.raises(AssertionError, match="block moments differ"):
        expect_moments(system, model, 4)


def test_si_moments_underflow_where_scaled_ones_do_not(nets):
    system = mna.stamp(spice.read(nets / "short_m1.spice"))
    si = krylov.full_moments(system, 40, scale=1.0)
    scaled = krylov.full_moments(system, 40)
    assert np.abs(si[-1]).max() == 0.0 or np.abs(si[-1]).max() < 1e-300
    assert np.abs(scaled[-1]).max() > 1e-200
