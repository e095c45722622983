from pathlib import Path

import numpy as np
import pytest

from neroma import delivery, mna
from neroma.parasitics import spice

FIXTURES = Path(__file__).parent / "fixtures"


def _net143(name):
    return spice.read(FIXTURES / name)


@pytest.mark.parametrize("name", ["routed/ihp-sg13g2/net143.spice", "ihp-sg13g2_gcd_net143_spef_order.spice"])
def test_either_node_order_gives_the_net_itself(name):
    found = delivery.deliver(_net143(name))
    assert found.ok and not found.problem
    assert found.itself.startswith("its delivered order q=18 is not below the net's own 8 internal states")
    assert found.realised is None and found.record is None


def test_both_node_orders_are_one_network():
    project, flow = (mna.stamp(_net143(name)) for name in ("routed/ihp-sg13g2/net143.spice",
                                                           "ihp-sg13g2_gcd_net143_spef_order.spice"))
    assert project.ports == flow.ports
    for frequency in (1e6, 1e9, 5e10):
        s = 2j * np.pi * frequency
        assert np.abs(project.admittance(s) - flow.admittance(s)).max() <= 1e-12 * np.abs(project.admittance(s)).max()


@pytest.mark.parametrize("own, itself", [(4, True), (5, False)])
def test_order_against_the_net_states_just_past_each_side(nets, monkeypatch, own, itself):
    # short_m1 meets the band criterion at q = 4
    monkeypatch.setattr(delivery, "internal_states", lambda network: own)
    found = delivery.deliver(spice.read(nets / "short_m1.spice"))
    assert found.order == (None if itself else 4)
    assert bool(found.itself) == itself
    assert found.ok
