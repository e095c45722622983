import math
import re

import numpy as np
import pytest

from neroma import kits, liberty, measure
from neroma.characterise import lumped_run

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
PULSE = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])


def test_crossing_interpolates():
    assert measure.crossing(TIME, PULSE, 0.25, True) == pytest.approx(1.25, rel=1e-6, abs=0)
    assert measure.crossing(TIME, PULSE, 0.25, False) == pytest.approx(3.75, rel=1e-6, abs=0)


def test_after_skips_an_earlier_crossing():
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.0])
    assert measure.crossing(TIME, wave, 0.5, True) == pytest.approx(0.5, rel=1e-6, abs=0)
    assert measure.crossing(TIME, wave, 0.5, True, after=1.0) == pytest.approx(2.5, rel=1e-6, abs=0)


def test_missing_crossing_is_nan():
    assert math.isnan(measure.crossing(TIME, PULSE, 1.5, True))
    assert math.isnan(measure.crossing(TIME, PULSE, 0.5, True, after=2.0))
    assert math.isnan(measure.slew(TIME, PULSE, 0.2, 1.5, True))
    assert math.isnan(measure.delay(TIME, PULSE, PULSE, 0.5, 0.5, True, True, after=2.0))


def test_delay_takes_b_after_a():
    later = np.array([1.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert measure.delay(TIME, PULSE, later, 0.5, 0.5, True, False) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert measure.delay(TIME, PULSE, later, 0.5, 0.5, True, True) == pytest.approx(3.0, rel=1e-6, abs=0)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        measure.crossing(TIME, PULSE[:-1], 0.5, True)
    with pytest.raises(ValueError):
        measure.crossing([], [], 0.5, True)
    with pytest.raises(ValueError):
        measure.delay(TIME, PULSE, PULSE[:3], 0.5, 0.5, True, True)
    with pytest.raises(ValueError):
        measure.slew(TIME[::-1], PULSE, 0.2, 0.8, True)


def test_slew_divides_by_derate():
    # 0.2 to 0.8 takes 0.6 on the rising edge, so a derate of 0.5 reports 1.2
    assert measure.slew(TIME, PULSE, 0.2, 0.8, True) == pytest.approx(0.6, rel=1e-6, abs=0)
    assert measure.slew(TIME, PULSE, 0.2, 0.8, True, derate=0.5) == pytest.approx(1.2, rel=1e-6, abs=0)
    assert measure.slew(TIME, PULSE, 0.2, 0.8, False, derate=0.5) == pytest.approx(1.2, rel=1e-6, abs=0)


@pytest.mark.ngspice
@pytest.mark.slow
def test_lumped_run_agrees_with_ngspice_meas(tmp_path):
    kit = kits.load("sky130A")
    cell = "sky130_fd_sc_hd__buf_2"
    limits = liberty.thresholds(kit.liberty("tt"))
    vdd = kit.corner("tt").vdd
    middle = limits.input_threshold_pct_rise / 100 * vdd
    target = limits.output_threshold_pct_rise / 100 * vdd
    lower = limits.slew_lower_threshold_pct_rise / 100 * vdd
    upper = limits.slew_upper_threshold_pct_rise / 100 * vdd
    # ngspice drops .meas lines in batch mode with a raw file, so the same measurements
    # go into a control block, which repeats the transient run on the same deck
    lines = [".control", "run",
             f"meas tran check_delay trig v(in) val={middle} rise=1 targ v(out) val={target} rise=1",
             f"meas tran check_slew trig v(out) val={lower} rise=1 targ v(out) val={upper} rise=1",
             ".endc"]

    result = lumped_run(kit, "tt", cell, True, 50e-12, 10e-15, tmp_path, extra=lines)
    log = (tmp_path / "run.log").read_text()
    found = dict(re.findall(r"(?im)^(check_\w+)\s*=\s*([-+0-9.e]+)", log))

    assert result["output_rising"]
    assert set(found) == {"check_delay", "check_slew"}
    assert result["delay"] == pytest.approx(float(found["check_delay"]), abs=0.5e-12)
    slew = float(found["check_slew"]) / limits.slew_derate_from_library
    assert result["transition"] == pytest.approx(slew, abs=0.5e-12)
