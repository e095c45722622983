import math

import pytest

from neroma import report


def row(model, delay_share, slew_share=0.1, net="short_m1", corner="tt", key=None, delay=100.0, full=100.0,
        message=""):
    return {"kit": "sky130A", "corner": corner, "net": net, "driver": "buf_2", "receiver": "nand3_1",
            "edge": "rise", "model": model, "delay_share": delay_share, "slew_share": slew_share,
            "delay_ps": delay, "full_delay_ps": full, "slew_out_ps": 50.0, "full_slew_ps": 50.0,
            "full_delay": full, "window_ns": 2.0, "key": key or f"{model}/{delay_share}", "message": message,
            "folder": f"runs/{model}"}


def test_missed_takes_the_bound_itself_as_met_and_nan_as_missed():
    rows = [row("elmore", 1.0), row("elmore", 1.0001), row("elmore", math.nan), row("elmore", 0.2)]
    assert [entry["delay_share"] for entry in report.missed(rows, "delay_share")][:1] == [1.0001]
    assert len(report.missed(rows, "delay_share")) == 2


def test_findings_count_misses_and_the_sense_in_either_order():
    rows = [row("elmore", 3.0, delay=160.0, key="slow"), row("elmore", 0.5, delay=95.0, key="fast"),
            row("elmore", 0.9, delay=91.0, key="faster")]
    for ordered in (rows, rows[::-1]):
        lines = report._findings(ordered)
        delay = next(line for line in lines if line.startswith("* elmore delay"))
        assert "1 of 3 receiver ports over the bound" in delay
        assert "worst share 3 (slow)" in delay
        assert "below the full net's on 2 of the 3" in delay


def test_worst_folders_name_the_run_of_the_worst_row():
    rows = [row("prima", 0.01, key="a"), row("prima", 0.02, key="b")]
    rows[1]["folder"] = "runs/b/prima"
    for ordered in (rows, rows[::-1]):
        table = report._worst_folders(ordered)
        assert "| prima | delay | 0.02 | runs/b/prima |" in table


def test_histograms_one_figure_per_method_and_kit(tmp_path):
    rows = [row(method, share) for method in ("elmore", "prima") for share in (0.5, 2e-5, math.nan, 0.0)]
    made = report.histograms(rows, tmp_path)
    assert made == ["sky130A_elmore_shares.png", "sky130A_prima_shares.png"]
    assert all((tmp_path / name).stat().st_size > 1000 for name in made)


def test_window_case_is_named_or_said_missing():
    rows = [dict(row("full", math.nan), corner="ss", net="top_long", driver="nand3_1", edge="fall",
                 full_slew_ps=2000.0, window_ns=27.0)]
    assert "window 27000 ps" in report._window_lines(rows)[0]
    assert "not in this sample" in report._window_lines([row("full", math.nan)])[0]


@pytest.mark.parametrize("method", ["elmore", "awe", "arnoldi", "prima"])
def test_every_method_gets_a_row_in_the_worst_table(method):
    rows = [row(method, 0.3), row(method, 0.6, corner="ss")]
    table = report._worst_table(rows)
    assert sum(line.startswith(f"| {method} |") for line in table) == 2


def test_cells_as_measured_in_femtofarads_and_ohms(monkeypatch):
    from neroma import stage

    monkeypatch.setattr(stage, "_made", {("pin", "sky130A", "ss", "sky130_fd_sc_hd__nand3_1"): 2.0563e-15,
                                         ("drive", "sky130A", "ss", "sky130_fd_sc_hd__nand3_1"): 3120.0,
                                         ("drive", "sky130A", "tt", "sky130_fd_sc_hd__buf_2"): 1500.0,
                                         ("pin", "nokit", "tt", "other"): 1e-15})
    lines = report._cell_lines("sky130A")
    assert lines[2:] == ["| ss | nand3_1 | 2.056 | 3120 |", "| tt | buf_2 |  | 1500 |"]


def test_elmore_rows_without_a_model_of_this_process_are_said(monkeypatch):
    from neroma import stage

    monkeypatch.setattr(stage, "_made", {})
    lines = report._passivity_lines("sky130A", [], [row("elmore", 0.5)])
    assert lines == ["* short_m1, tt, into nand3_1, elmore: no record, the model was not built by this process"]
