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


def test_histograms_one_figure_per_method_kit_and_part(tmp_path):
    rows = [row(method, share) for method in ("elmore", "prima") for share in (0.5, 2e-5, math.nan, 0.0)]
    rows.append(dict(row("awe", 0.2), variant="routed", net="net_1"))
    made = report.histograms(rows, tmp_path)
    assert made == ["sky130A_elmore_drawn_shares.png", "sky130A_prima_drawn_shares.png",
                    "sky130A_awe_routed_shares.png"]
    assert all((tmp_path / name).stat().st_size > 1000 for name in made)


def test_rows_split_into_drawn_and_routed_parts():
    drawn, routed = dict(row("prima", 0.1), variant="hrhc"), dict(row("prima", 0.2), variant="routed")
    for ordered in ([drawn, routed], [routed, drawn]):
        assert report.parts_of(ordered) == [("drawn", [drawn]), ("routed", [routed])]
    assert report.parts_of([routed]) == [("routed", [routed])]


def test_size_table_gives_states_cards_and_the_worst_share_in_either_order():
    rows = [dict(row("awe", 0.2, key="a"), variant="routed", net="net_1", order=5, states=1445, cards=52877),
            dict(row("awe", math.nan, key="b"), variant="routed", net="net_1", order=5, states=1445, cards=52877),
            dict(row("full", 0.0, key="a"), variant="routed", net="net_1", states=15, cards=214)]
    for ordered in (rows, rows[::-1]):
        [line] = report._size_table(ordered)[2:]
        assert line == "| net_1 | routed | awe | 5 | 1445 | 52877 | 15 | 214 | nan | 0.1 |"


def test_awe_size_finding_names_the_largest_against_its_net_in_either_order():
    def sized(net, model, states, cards, share=0.0):
        return dict(row(model, share, key=f"{net}/{model}"), variant="routed", net=net, states=states, cards=cards)

    rows = [sized("net197", "awe", 1445, 52845, 0.25), sized("net197", "full", 15, 214),
            sized("net210", "awe", 27, 225, 0.5), sized("net210", "full", 3, 44),
            sized("net_0", "awe", 2, 40), sized("net_0", "full", 2, 50), sized("net_0", "prima", 2, 50)]
    for ordered in (rows, rows[::-1]):
        [line] = report._awe_size(ordered)
        assert line == ("* awe size: on 3 nets its model holds 0.8 to 247 times the net's own element cards; the "
                        "largest against its net is net197, 1445 states and 52845 cards against the net's own 15 "
                        "and 214, with a worst delay share of 0.25")
    assert report._awe_size([sized("net197", "awe", 1445, 52845)]) == []


def test_run_lines_are_one_line_per_run_and_message():
    rows = [dict(row("awe", math.nan, key="case/a"), message="ngspice stopped at its breakpoint"),
            dict(row("awe", math.nan, key="case/b"), message="ngspice stopped at its breakpoint"),
            dict(row("full", 0.0, key="case/a"), message="")]
    assert report._run_lines(rows) == ["* awe case (2 ports): ngspice stopped at its breakpoint"]


def test_window_case_is_named_or_said_missing():
    rows = [dict(row("full", math.nan), corner="ss", net="top_long", driver="nand3_1", edge="fall",
                 full_slew_ps=2000.0, window_ns=27.0)]
    assert "window 27000 ps" in report._window_lines("sky130A", rows)[0]
    assert "not in this sample" in report._window_lines("sky130A", [row("full", math.nan)])[0]


@pytest.mark.parametrize("method", ["elmore", "awe", "arnoldi", "prima"])
def test_every_method_gets_a_row_in_the_worst_table(method):
    rows = [row(method, 0.3), row(method, 0.6, corner="ss")]
    table = report._worst_table(rows)
    assert sum(line.startswith(f"| {method} |") for line in table) == 2


def test_cells_as_measured_in_femtofarads_and_ohms(monkeypatch):
    from neroma.benches import networks

    monkeypatch.setattr(networks, "_made", {("pin", "sky130A", "ss", "sky130_fd_sc_hd__nand3_1"): 2.0563e-15,
                                            ("drive", "sky130A", "ss", "sky130_fd_sc_hd__nand3_1"): 3120.0,
                                            ("drive", "sky130A", "tt", "sky130_fd_sc_hd__buf_2"): 1500.0,
                                            ("pin", "nokit", "tt", "other"): 1e-15})
    lines = report._cell_lines("sky130A")
    assert lines[2:] == ["| ss | nand3_1 | 2.056 | 3120 |", "| tt | buf_2 |  | 1500 |"]


def test_elmore_rows_without_a_model_of_this_process_are_said(monkeypatch):
    from neroma.benches import networks

    monkeypatch.setattr(networks, "_made", {})
    lines = report._passivity_lines("sky130A", [], [row("elmore", 0.5)])
    assert lines == ["* short_m1, tt, into nand3_1, elmore: no record, the model was not built by this process"]


def test_side_by_side_pairs_the_corners_of_each_kit_and_takes_the_worst_in_either_order():
    rows = [row("prima", 0.2, 0.1), row("prima", 0.4, 0.3, corner="ss"), row("prima", 0.6, 0.05, corner="ss"),
            dict(row("prima", 0.01, 0.7), kit="ihp-sg13g2", corner="typ"),
            dict(row("prima", math.nan, 0.02), kit="ihp-sg13g2", corner="slow"),
            dict(row("prima", 0.03, 0.04), kit="ihp-sg13g2", corner="slow")]
    table = report._side_by_side(rows)
    assert table[0] == "| method | corner | sky130A delay | sky130A slew | ihp-sg13g2 delay | ihp-sg13g2 slew |"
    # a missing value counts as the worst
    assert table[2:] == ["| prima | tt / typ | 0.2 | 0.1 | 0.01 | 0.7 |", "| prima | ss / slow | 0.6 | 0.3 | nan | 0.04 |"]
    reversed_table = report._side_by_side(rows[::-1])
    assert reversed_table[0] == "| method | corner | ihp-sg13g2 delay | ihp-sg13g2 slew | sky130A delay | sky130A slew |"
    assert reversed_table[2:] == ["| prima | typ / tt | 0.01 | 0.7 | 0.2 | 0.1 |",
                                  "| prima | slow / ss | nan | 0.04 | 0.6 | 0.3 |"]


def test_side_by_side_with_a_corner_the_kit_lacks_fails():
    with pytest.raises(Exception, match="no corner typ"):
        report._side_by_side([row("prima", 0.2, corner="typ")])


def test_side_by_side_with_a_kit_short_of_a_corner():
    rows = [row("awe", 0.2), row("awe", 0.3, corner="ss"), dict(row("awe", 0.5), kit="ihp-sg13g2", corner="typ")]
    table = report._side_by_side(rows)
    assert table[2:] == ["| awe | tt / typ | 0.2 | 0.1 | 0.5 | 0.1 |", "| awe | ss | 0.3 | 0.1 |  |  |"]


def test_kit_table_lines_give_both_medians_and_the_worst_point():
    from neroma.characterise import Row

    worst = Row("sky130_fd_sc_hd__inv_8", "fall", 650e-12, 1.8e-15, "delay", 3e-12, -10e-12, -433.3, "")
    tables = {("sky130A", "ss"): {"count": 108, "signed_median": -20.79, "median": 20.79, "worst": 433.3,
                                  "worst_row": worst}}
    line = report._kit_table_lines(tables)[2]
    assert line.startswith("| sky130A | ss | 108 | -20.79 | 20.79 | 433.3 | inv_8 fall delay, input 650 ps, load 1.8 fF")
    assert line.endswith("table 3 ps, ngspice -10 ps |")


def test_picture_table_puts_kits_side_by_side_and_says_a_missing_one():
    pictures = ["sky130A_prima_routed_shares.png", "ihp-sg13g2_prima_routed_shares.png",
                "sky130A_elmore_routed_shares.png", "sky130A_awe_drawn_shares.png"]
    table = report._picture_table(pictures, ["sky130A", "ihp-sg13g2"], "routed")
    assert table[2] == "| elmore | ![sky130A_elmore_routed_shares.png](sky130A_elmore_routed_shares.png) | none |"
    assert table[3] == ("| prima | ![sky130A_prima_routed_shares.png](sky130A_prima_routed_shares.png) | "
                        "![ihp-sg13g2_prima_routed_shares.png](ihp-sg13g2_prima_routed_shares.png) |")
    assert len(table) == 4


def test_budget_line_names_the_largest_raw_file_in_either_order():
    rows = [dict(row("full", 0.0), raw_bytes=400_000, key="small"), dict(row("prima", 0.1), raw_bytes=1_000_001, key="big"),
            dict(row("awe", 0.1), raw_bytes=999_999, key="under"), dict(row("arnoldi", 0.1), raw_bytes=1_000_000)]
    for ordered in (rows, rows[::-1]):
        [line] = report._budget_lines(ordered)
        # exactly the budget is within it
        assert "1 MB, prima of big (runs/prima), against a budget of 1 MB; 1 of 4 rows over it" in line
    assert "no raw file size" in report._budget_lines([row("full", 0.0)])[0]


def test_record_counts_take_a_net_delivered_as_itself_as_passing(monkeypatch):
    from types import SimpleNamespace

    from neroma.benches import networks

    def record(failures):
        return SimpleNamespace(passed=not failures, failures=lambda: failures)

    made = {"itself": (True, None), "passes": (False, record([])), "fails": (False, record(["poles", "E"])),
            "none": (False, None)}
    monkeypatch.setattr(networks, "prepare", lambda kit, net, variant: SimpleNamespace(itself=made[net][0]))
    monkeypatch.setattr(networks, "net_models", lambda kit, net, variant: {
        method: SimpleNamespace(record=made[net][1]) for method in ("prima", "arnoldi", "awe")})
    nets = [(net, "routed") for net in made]
    table = report._record_counts("sky130A", nets)
    assert table[2] == "| prima | 4 | 2 | 1 | 1 | poles 1, E 1 |"
    assert table[3] == "| arnoldi | 4 | 1 | 1 | 2 | poles 1, E 1 |"


def test_agreement_lines_name_the_largest_and_the_nets_near_the_limit_in_either_order():
    rows = [dict(row("prima", 0.1, net="a"), variant="nominal", order=8, realisation_error=1e-9),
            dict(row("prima", 0.1, net="b"), variant="nominal", order="itself", realisation_error=3.55e-8),
            dict(row("prima", 0.1, net="c"), variant="hrhc", order=6, realisation_error=1.01e-9),
            dict(row("prima", 0.1, net="d"), variant="nominal", order=4, realisation_error=""),
            dict(row("arnoldi", 0.1, net="e"), variant="nominal", order=4, realisation_error=5e-8)]
    for ordered in (rows, rows[::-1]):
        lines = report._agreement_lines(ordered)
        assert "3 PRIMA models were split" in lines[0] and "3.55e-08 (b, nominal)" in lines[0]
        table = [line for line in lines if line.startswith("| ") and "variant" not in line]
        # exactly a tenth of the limit is not near it
        assert table == ["| b | nominal | itself | 3.55e-08 |", "| c | hrhc | 6 | 1.01e-09 |"]
    assert report._agreement_lines(rows[:1])[-1] == "* no net is within a factor of 10 of the limit"
    assert "no PRIMA model" in report._agreement_lines(rows[3:])[0]


def test_cpu_lines_count_each_run_once_per_method():
    rows = [dict(row("full", 0.0, key="f/far1"), cpu_s=2.0, folder="runs/f/full"),
            dict(row("full", 0.0, key="f/far2"), cpu_s=2.0, folder="runs/f/full"),
            dict(row("prima", 0.1), cpu_s=0.5, folder="runs/f/prima"),
            dict(row("awe", math.nan), cpu_s="", folder="")]
    [line] = report._cpu_lines(rows)
    assert line == "* 2 ngspice stage runs took 2 s of CPU time (full 1 runs in 2 s, prima 1 runs in 0 s)"
    assert "no ngspice CPU time" in report._cpu_lines(rows[3:])[0]


def sta_row(calculator, delay_share, message="", key=None):
    return dict(row(f"sta_{calculator}", delay_share, key=key), message=message, folder="sta/tt/" + calculator)


def test_openstas_launched_calculators_follow_the_four_models():
    fallback = "not launched: x.lib has no output_current_rise or output_current_fall tables"
    rows = [sta_row("arnoldi", 0.5), sta_row("ccs_ceff", math.nan, fallback), row("prima", 0.1),
            sta_row("dmp_ceff_elmore", 2.0), row("elmore", 0.3)]
    for ordered in (rows, rows[::-1]):
        assert report.methods_of(ordered) == ["elmore", "prima", "sta_dmp_ceff_elmore", "sta_arnoldi"]
    # a calculator that ran but lost every figure to crashes still stands in the tables
    crashed = [sta_row("dmp_ceff_two_pole", math.nan, "killed by SIGSEGV")]
    assert report.methods_of(crashed) == ["sta_dmp_ceff_two_pole"]


def test_findings_and_worst_table_set_openstas_figures_beside_the_models():
    rows = [row("elmore", 0.5, key="e"), sta_row("dmp_ceff_elmore", 3.0, key="slow"),
            sta_row("dmp_ceff_elmore", 0.2, key="fast")]
    lines = report._findings(rows)
    assert any(line.startswith("* sta_dmp_ceff_elmore delay: 1 of 2 receiver ports over the bound, worst share 3 "
                               "(slow)") for line in lines)
    table = report._worst_table(rows)
    assert any(line.startswith("| sta_dmp_ceff_elmore | tt | 2 | 3 | slow |") for line in table)


def test_size_table_leaves_openstas_rows_out():
    rows = [dict(row("awe", 0.2), order=5, states=10, cards=20, variant="nominal"),
            dict(sta_row("arnoldi", 0.3), order="", states="", cards="", variant="nominal")]
    table = report._size_table(rows)
    assert len(table) == 3 and "| awe |" in table[2]


def test_picture_table_has_a_line_for_openstas_calculators():
    pictures = [report.picture_name("sky130A", "sta_arnoldi", "drawn")]
    table = report._picture_table(pictures, ["sky130A", "ihp-sg13g2"], "drawn")
    assert table[2] == ("| sta_arnoldi | ![sky130A_sta_arnoldi_drawn_shares.png](sky130A_sta_arnoldi_drawn_shares.png) "
                        "| none |")
