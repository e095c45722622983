import errno
import math
import re
import resource
import signal
import time
from pathlib import Path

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

SAVED = """rc step, saved
V1 in 0 PWL(0 0 1p 1)
R1 in out 1k
C1 out 0 1p
.save v(in) v(out)
.tran 1p 5n
.end
"""

# time and two voltages at 24 bytes a point after the header room
BUDGET = 20_000
POINTS = (BUDGET - 4096) // 24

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
@pytest.mark.parametrize("budget", [None, BUDGET])
def test_signoff_init_still_gives_binary(tmp_path, monkeypatch, budget):
    given = tmp_path / "given"
    given.mkdir()
    (given / ".spiceinit").write_text("set filetype=ascii\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given / "header.spice"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(given))
    result = ngspice.run(RC.format(control="") if budget is None else SAVED, tmp_path / "run", keep=True, budget=budget)
    assert result.ok, result.message
    assert not (tmp_path / "run" / ".spiceinit").exists()
    assert b"Binary:" in (tmp_path / "run" / "run.raw").read_bytes()
    if budget is not None:
        assert result.points == POINTS
        assert (tmp_path / "run" / "run.sp").read_text().count(".control") == 2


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


@pytest.mark.ngspice
def test_clean_exit_without_raw_file_names_it(tmp_path):
    result = ngspice.run("no analysis\nR1 a 0 1k\n.end\n", tmp_path)
    assert not result.ok and result.status == 0
    assert "raw file" in result.message


# runs held to a raw-file budget

def test_point_count_comes_from_the_save_line():
    assert ngspice.points_within(SAVED, BUDGET) == POINTS == 662
    assert ngspice.points_within(SAVED.replace("v(in) v(out)", "v(out)"), 4096 + 16 * 10) == 10


@pytest.mark.parametrize("deck, budget, message", [
    (RC.format(control=""), BUDGET, "one .save line"),
    (SAVED.replace(".save v(in) v(out)", ".save v(in)\n.save v(out)"), BUDGET, "one .save line"),
    (SAVED, 4096, "holds no point"),
])
def test_deck_that_cannot_be_bounded_is_refused(tmp_path, deck, budget, message):
    with pytest.raises(ValueError, match=message):
        ngspice.run(deck, tmp_path, budget=budget)
    assert not (tmp_path / "run.log").exists()


@pytest.mark.ngspice
def test_run_past_its_budget_stops_at_the_point_count(tmp_path):
    result = ngspice.run(SAVED, tmp_path, keep=True, budget=BUDGET)
    assert result.ok and result.status == 0, result.message
    assert result.points == POINTS == len(result.vectors["time"])
    assert result.stopped == result.vectors["time"][-1] < 5e-9 and not result.passed
    assert result.raw_bytes == (tmp_path / "run.raw").stat().st_size <= BUDGET
    assert result.message == (f"ngspice stopped after {POINTS} points at t = {result.stopped:.3g} s, the points "
                              f"that fit the raw-file budget of {BUDGET} bytes")


@pytest.mark.ngspice
def test_run_inside_its_budget_reaches_its_end(tmp_path):
    result = ngspice.run(SAVED, tmp_path, budget=1_000_000)
    assert result.ok and result.message == "" and result.stopped is None
    assert result.vectors["time"][-1] == pytest.approx(5e-9, rel=1e-9, abs=0)
    assert result.points == len(result.vectors["time"]) and not (tmp_path / "run.raw").exists()


@pytest.mark.ngspice
def test_watched_level_stops_the_run_where_it_is_passed(tmp_path):
    result = ngspice.run(SAVED, tmp_path, budget=1_000_000, watched=("out",), level=0.5)
    out = result.vectors["v(out)"]
    assert result.ok and result.passed
    assert result.message == f"ngspice stopped at its breakpoint: stop when v(out) > 0.5 at t = {result.stopped:.3g} s"
    assert out[-1] > 0.5 and np.all(out[:-1] <= 0.5)
    assert result.stopped == result.vectors["time"][-1] == pytest.approx(math.log(2) * 1e-9, rel=0.01, abs=0)


@pytest.mark.ngspice
def test_file_size_limit_is_reported_in_words(tmp_path, monkeypatch):
    # header room taken as negative lets the point count outgrow the file budget, so the process limit ends ngspice
    monkeypatch.setattr(ngspice, "RAW_HEADER", -200_000)
    result = ngspice.run(SAVED, tmp_path, budget=BUDGET)
    assert not result.ok and result.status == -signal.SIGXFSZ and result.stopped is None
    limit = BUDGET + 2 * (tmp_path / "run.sp").stat().st_size
    assert result.message.startswith(f"ngspice was stopped by the file-size limit of its process, {limit} bytes")
    assert 0 < result.points == len(result.vectors["time"]) and result.raw_bytes <= limit


@pytest.mark.ngspice
def test_run_that_cannot_be_limited_is_killed(tmp_path, monkeypatch):
    def refuse(*arguments):
        raise OSError(errno.EPERM, "refused")

    monkeypatch.setattr(ngspice.resource, "prlimit", refuse)
    # a run of about two seconds, so that the kill finds ngspice still running; the 5 ns run of SAVED can end
    # between the check and the kill on a busy machine
    result = ngspice.run(SAVED.replace(".tran 1p 5n", ".tran 10f 10n 0 10f"), tmp_path, budget=BUDGET)
    assert not result.ok and result.status == -signal.SIGKILL
    assert result.message.startswith("no file-size limit on ngspice")


@pytest.mark.ngspice
def test_run_over_before_its_limit_is_refused_keeps_its_result(tmp_path, monkeypatch):
    def refuse_once_ended(pid, *arguments):
        while Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z":
            time.sleep(0.01)
        raise OSError(errno.ESRCH, "no such process")

    monkeypatch.setattr(ngspice.resource, "prlimit", refuse_once_ended)
    result = ngspice.run(SAVED, tmp_path, budget=BUDGET)
    assert result.ok and result.status == 0 and result.points > 0
    assert math.isnan(result.cpu)


@pytest.mark.ngspice
def test_cpu_time_of_a_run_against_the_time_of_all_children_and_its_own_elapsed_time(tmp_path):
    # a ladder of 100 sections for 60 ns at 1 ps keeps one core busy for most of a second. The kernel's sum over
    # every child this process has waited for measures the same CPU time from the other side, however busy the
    # machine is; ngspice's own elapsed time is wall-clock time, which a busy machine stretches, so it bounds the
    # CPU time from above only
    ladder = "".join(f"R{k} n{k} n{k + 1} 10\nC{k} n{k + 1} 0 1f\n" for k in range(100))
    deck = f"ladder\nV1 n0 0 PWL(0 0 1n 1)\n{ladder}.save v(n100)\n.tran 1p 60n 0 1p\n.end\n"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = ngspice.run(deck, tmp_path)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert result.ok, result.message
    children = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    assert children > 0.2
    assert 0.8 * children - 0.02 < result.cpu < 1.2 * children + 0.02
    elapsed = float(re.search(r"Total elapsed time \(seconds\) = ([0-9.]+)",
                              (tmp_path / "run.log").read_text())[1])
    assert result.cpu < 1.5 * elapsed + 0.1


@pytest.mark.ngspice
def test_budgeted_run_without_a_transient_fails(tmp_path):
    result = ngspice.run("no analysis\nR1 a 0 1k\n.save v(a)\n.end\n", tmp_path, budget=BUDGET)
    assert not result.ok and "no time vector" in result.message


@pytest.mark.parametrize("number, words", [
    (signal.SIGXFSZ, "file-size limit of its process, 20000 bytes"),
    (signal.SIGXCPU, "CPU-time limit"),
    (signal.SIGKILL, "killed, for example by the memory limit or a user"),
    (signal.SIGSEGV, "crashed"),
    (signal.SIGTERM, "ended by SIGTERM"),
])
def test_signals_are_named_in_words(number, words):
    assert words in ngspice.describe_signal(number, BUDGET)




@pytest.mark.ngspice
def test_file_limit_leaves_room_for_the_copy_of_a_large_deck(tmp_path):
    # ngspice copies the deck to a temporary file, which a limit of the budget alone would cut off
    filler = "".join(f"Rfill{k} out 0 1e12\n" for k in range(20000))
    result = ngspice.run(SAVED.replace(".save", filler + ".save"), tmp_path, budget=BUDGET)
    assert len((tmp_path / "run.sp").read_bytes()) > 10 * BUDGET
    assert result.ok, result.message
    assert ngspice.file_limit(tmp_path, BUDGET) == BUDGET + 2 * (tmp_path / "run.sp").stat().st_size


@pytest.mark.ngspice
@pytest.mark.parametrize("limit, points, why", [(POINTS - 1, POINTS - 1, f"the limit of {POINTS - 1} points set on the run"),
                                                (POINTS, POINTS, f"the points that fit the raw-file budget of {BUDGET} bytes")])
def test_point_limit_below_the_budget_stops_the_run_first(tmp_path, limit, points, why):
    result = ngspice.run(SAVED, tmp_path, budget=BUDGET, limit=limit)
    assert result.ok and result.points == points and not result.passed
    assert result.message.endswith(why)
