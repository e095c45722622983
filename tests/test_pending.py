import csv

import pytest

from neroma import pending
from neroma.cli import main

SPECS = {"single_prima_delay", "single_prima_slew", "kit_tables_median"}
COLUMNS = ["key", "model", "delay_share", "slew_share"]


def results(*rows):
    return [dict(zip(COLUMNS, row)) for row in rows]


def listed(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read(path)


CLEAN = results(("sky130A/tt/long_m2/buf_2/nand3_1/rise/50ps", "full", "0", "0"),
                ("sky130A/tt/long_m2/buf_2/nand3_1/rise/50ps", "prima", "0.01", "0.02"))


def test_todo_rows_alone_pass(tmp_path):
    rows = listed(tmp_path, "todo:bus the coupled bus bench is not built yet\n")
    assert pending.check(rows, CLEAN, SPECS) == []


@pytest.mark.parametrize("key", ["neroma_sky130:spec:single_prima_delay", "neroma_sky130:spec", "neroma_sky130:spec:single_*",
                                 "todo:prima_slew_share", "neroma_sky130:spec:kit_tables_median"])
def test_accuracy_row_on_the_list_fails(tmp_path, key):
    rows = listed(tmp_path, f"{key}  the figure is not met yet\n")
    problems = pending.check(rows, CLEAN, SPECS)
    assert len(problems) == 1 and "accuracy" in problems[0]


def test_stale_miss_fails(tmp_path):
    rows = listed(tmp_path, "miss:sky130A/tt/long_m2/buf_2/nand3_1/rise/50ps  delay share 1.3 measured\n")
    problems = pending.check(rows, CLEAN, SPECS)
    assert len(problems) == 1 and "stale" in problems[0]


def test_miss_that_no_longer_runs_fails(tmp_path):
    rows = listed(tmp_path, "miss:sky130A/tt/fork_m2/*  order missed at q_max\n")
    problems = pending.check(rows, CLEAN, SPECS)
    assert len(problems) == 1 and "no longer runs" in problems[0]


def test_unlisted_exclusion_fails_in_both_orders(tmp_path):
    rows = listed(tmp_path, "todo:bus the coupled bus bench is not built yet\n")
    over = results(("a/tt/n/r/rise", "prima", "1.01", "0.2"), ("b/tt/n/r/rise", "prima", "0.2", "0.3"))
    for found in (over, over[::-1]):
        problems = pending.check(rows, found, SPECS)
        assert len(problems) == 1 and problems[0].startswith("a/tt/n/r/rise misses its bound")


def test_share_just_past_one_is_a_miss_and_one_is_not():
    assert pending.failed({"delay_share": "1.0001", "slew_share": "0"})
    assert not pending.failed({"delay_share": "1.0", "slew_share": "1.0"})
    assert pending.failed({"delay_share": "nan", "slew_share": "0"})
    assert pending.failed({"delay_share": "", "slew_share": "0"})


def test_net_without_a_model_needs_a_miss_row(tmp_path):
    found = results(("sky130A/tt/top_long/buf_2/inv_8/fall/50ps", "full", "0", "0"))
    assert "order criterion" in pending.check(listed(tmp_path, "todo:x not built yet at all\n"), found, SPECS)[0]
    rows = listed(tmp_path, "miss:sky130A/*/top_long/*  missed the order criterion at q_max, error 0.02\n")
    assert pending.check(rows, found, SPECS) == []


def test_listed_miss_passes(tmp_path):
    found = results(("k/tt/n/r/fall", "prima", "1.5", "0.1"))
    rows = listed(tmp_path, "miss:k/tt/n/r/fall  delay share 1.5 in the CI study\n")
    assert pending.check(rows, found, SPECS) == []


def test_garbled_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match=":2:"):
        listed(tmp_path, "todo:bus not built yet here\nmiss:short\n")
    with pytest.raises(pending.PendingError, match="no such file"):
        pending.read(tmp_path / "absent")


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(pending.PendingError, match="no results"):
        pending.load_results(tmp_path / "absent.csv")
    path = tmp_path / "bad.csv"
    path.write_text("key,model\nx,prima\n")
    with pytest.raises(pending.PendingError, match="missing"):
        pending.load_results(path)


def test_command_exit_codes(tmp_path):
    path = tmp_path / "results.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(CLEAN)
    good, bad = tmp_path / "good", tmp_path / "bad"
    good.write_text("todo:bus the coupled bus bench is not built yet\n")
    bad.write_text("miss:sky130A/tt/long_m2/buf_2/nand3_1/rise/50ps  delay share 1.3 measured\n")
    assert main(["pending", "--check", "--list", str(good), "--results", str(path)]) == 0
    assert main(["pending", "--check", "--list", str(bad), "--results", str(path)]) == 1


def test_accuracy_specs_read_from_the_limits(tmp_path):
    (tmp_path / "x.limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "single.prima_delay_share"\n'
                                            '[[spec]]\nname = "b"\nfigure = "bench.area_um2"\n')
    assert pending.accuracy_specs(tmp_path) == {"a"}
