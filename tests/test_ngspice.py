import math

import numpy as np
import pytest

from neroma import ngspice

RC = """rc step
V1 in 0 PWL(0 0 1p 1)
R1 in out 1k
C1 out 0 1p
{control}.tran 1p 5n
.end
"""

AC = """rc filter
V1 in 0 AC 1
R1 in out 1k
C1 out 0 1p
.ac dec 20 1e6 1e10
.end
"""


@pytest.mark.ngspice
def test_rc_step_matches_exponential(tmp_path):
    result = ngspice.run(RC.format(control=""), tmp_path)
    assert result.ok, result.message
    assert not (tmp_path / "run.raw").exists()
    expected = 1 - math.exp(-(1e-9 - 0.5e-12) / 1e-9)
    assert np.interp(1e-9, result.vectors["time"], result.vectors["v(out)"]) == pytest.approx(
        expected, abs=1e-3)


@pytest.mark.ngspice
def test_ascii_raw_matches_binary(tmp_path):
    binary = ngspice.run(RC.format(control=""), tmp_path / "binary", keep=True)
    control = ".control\nset filetype=ascii\n.endc\n"
    text = ngspice.run(RC.format(control=control), tmp_path / "ascii", keep=True)
    assert binary.ok and text.ok
    assert (tmp_path / "ascii" / "run.raw").read_bytes().count(b"Values:") == 1
    for name in ("time", "v(out)"):
        assert np.allclose(text.vectors[name], binary.vectors[name], rtol=1e-12, atol=1e-18)


@pytest.mark.ngspice
def test_ac_corner_frequency(tmp_path):
    result = ngspice.run(AC, tmp_path)
    assert result.ok, result.message
    frequency, out = result.vectors["frequency"], result.vectors["v(out)"]
    assert frequency.dtype == float and out.dtype == complex
    corner = 1 / (2 * math.pi * 1e3 * 1e-12)
    assert np.interp(corner, frequency, np.abs(out)) == pytest.approx(1 / math.sqrt(2), abs=1e-3)


@pytest.mark.ngspice
def test_signoff_init_still_gives_binary(tmp_path, monkeypatch):
    given = tmp_path / "given"
    given.mkdir()
    (given / ".spiceinit").write_text("set filetype=ascii\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given / "header.spice"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    result = ngspice.run(RC.format(control=""), tmp_path / "run", keep=True)
    assert result.ok, result.message
    assert not (tmp_path / "run" / ".spiceinit").exists()
    assert b"Binary:" in (tmp_path / "run" / "run.raw").read_bytes()


@pytest.mark.ngspice
def test_error_deck_fails(tmp_path):
    deck = "broken\nV1 a 0 1\nX1 a 0 nosuch\n.tran 1p 1n\n.end\n"
    result = ngspice.run(deck, tmp_path)
    assert not result.ok
    assert "nosuch" in result.message
    assert result.vectors == {}


@pytest.mark.ngspice
def test_truncated_raw_raises(tmp_path):
    assert ngspice.run(RC.format(control=""), tmp_path, keep=True).ok
    raw = tmp_path / "run.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[:-100])
    with pytest.raises(ngspice.RawError, match="run.raw"):
        ngspice.read_raw(raw)


def test_garbled_raw_raises(tmp_path):
    raw = tmp_path / "garbled.raw"
    raw.write_bytes(b"not a raw file\n\x00\x01")
    with pytest.raises(ngspice.RawError, match="garbled.raw"):
        ngspice.read_raw(raw)


def test_last_plot_and_unpadded(tmp_path):
    def plot(name, values, flags, lengths):
        header = (f"Title: made\nDate: none\nPlotname: {name}\nFlags: {flags}\n"
                  f"No. Variables: 2\nNo. Points: 3\nVariables:\n"
                  f"\t0\ttime\ttime\n\t1\tv(a)\tvoltage dims={lengths[1]}\nBinary:\n")
        return header.encode() + np.array(values, dtype="<f8").tobytes()

    raw = tmp_path / "two.raw"
    raw.write_bytes(plot("first", [0, 1, 1, 2, 2, 3], "real", (3, 3))
                    + plot("second", [0, 5, 1, 6, 2], "real unpadded", (3, 2)))
    assert list(ngspice.read_raw(raw)["v(a)"]) == [5, 6]
    assert list(ngspice.read_raw(raw)["time"]) == [0, 1, 2]
    assert list(ngspice.read_raw(raw, plot="first")["v(a)"]) == [1, 2, 3]


@pytest.mark.ngspice
def test_raw_size_is_recorded_whether_the_file_is_kept_or_not(tmp_path):
    kept = ngspice.run(RC.format(control=""), tmp_path / "kept", keep=True)
    dropped = ngspice.run(RC.format(control=""), tmp_path / "dropped")
    assert kept.raw_bytes == (tmp_path / "kept" / "run.raw").stat().st_size > 0
    # time plus two node voltages and one branch current as doubles, one row a time point
    assert kept.raw_bytes > 4 * 8 * len(kept.vectors["time"])
    assert dropped.raw_bytes == kept.raw_bytes and not (tmp_path / "dropped" / "run.raw").exists()
