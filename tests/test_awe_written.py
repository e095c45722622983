"""The AWE model of a routed net as Neroma writes it, read back from its cards by ngspice."""
from pathlib import Path

import numpy as np
import pytest

from neroma import delivery, passivity, playback
from neroma.parasitics import reader
from neroma.reduction import awe, krylov
from models import ac_sweep, dc_current

ROUTED = Path(__file__).parent / "fixtures" / "routed"
# the record's sweep runs from 1 kHz to ten times F_MAX on 200 points, about 23 a decade
PER_DECADE = 23


@pytest.fixture(scope="module")
def net143():
    network, _ = reader.read(ROUTED / "ihp-sg13g2" / "gcd.spef", ["net143"])
    found = delivery.deliver(network)
    built = playback.awe_model(found, "net143_awe")
    m0 = krylov.full_moments(found.system, 1)[0]
    return built, len(found.system.ports), m0, awe.fit(found.system).realised


class Swept:
    """Y of the written subcircuit at the frequencies of one ngspice sweep, for passivity.worst_hermitian."""

    def __init__(self, frequencies, columns):
        self.frequencies = np.asarray(frequencies)
        self.Y = np.stack(columns, axis=-1)

    def admittance(self, s):
        nearest = np.argmin(np.abs(np.log(self.frequencies) - np.log(s.imag / (2 * np.pi))))
        return self.Y[nearest]


@pytest.mark.ngspice
@pytest.mark.slow
def test_written_awe_model_of_net143_holds_the_record_sweep_in_ngspice(net143, tmp_path):
    built, ports, _, fitted = net143
    assert built.order == 5 and built.record.sweep_ok
    low, high = passivity.sweep_frequencies([])[[0, -1]]
    columns, frequencies = [], None
    for column in range(ports):
        frequencies, found = ac_sweep(built.text, "net143_awe", ports, column, tmp_path / f"column{column}", PER_DECADE,
                                      low, high)
        columns.append(found)
    swept = Swept(frequencies, columns)
    # the runs read back the model that was fitted, row by row
    for frequency in frequencies[::40]:
        want = fitted.admittance(2j * np.pi * frequency)
        assert np.abs(swept.admittance(2j * np.pi * frequency) - want).max() <= 1e-6 * np.abs(want).max()
    worst, where = passivity.worst_hermitian(swept, frequencies)
    assert worst >= -passivity.SWEEP, f"lambda_min / |Y| = {worst:.3g} at {where:.4g} Hz"


@pytest.mark.ngspice
def test_written_awe_model_of_net143_draws_no_current_to_ground(net143, tmp_path):
    # the net has no DC path to ground, so its m0 has zero row sums and all ports at 1 V draw nothing
    built, ports, m0, _ = net143
    assert np.abs(m0.sum(axis=1)).max() <= 1e-12 * np.linalg.norm(m0, 2)
    drawn = dc_current(built.text, "net143_awe", ports, tmp_path / "op")
    assert abs(drawn) <= passivity.SWEEP * np.linalg.norm(m0, 2), f"{drawn:.3g} A to ground at 1 V"
