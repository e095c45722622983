import subprocess
import sys
from pathlib import Path

import pytest

from neroma import cli, delivery, passivity

FIXTURES = Path(__file__).parent / "fixtures"
ONE_R_ONE_C = ".subckt x a b\nR1 a b 10\nC1 b 0 1f\n.ends\n"


def run(capsys, *words):
    status = cli.main(list(words))
    captured = capsys.readouterr()
    assert "Traceback" not in captured.out + captured.err
    return status, captured.out, captured.err


def test_model_of_a_net_smaller_than_its_model(tmp_path, capsys):
    net = tmp_path / "x.spice"
    net.write_text(ONE_R_ONE_C)
    status, out, _ = run(capsys, "model", str(net), "--out", str(tmp_path / "x_model.sp"))
    assert status == 0
    assert "delivered as itself, its Krylov space closes at 3 columns" in out
    assert "q=4" not in out
    assert (tmp_path / "x_model.sp").read_text().startswith("* x delivered as itself")


def test_model_of_an_extracted_net(nets, tmp_path, capsys):
    status, out, _ = run(capsys, "model", str(nets / "long_m2.spice"), "--out", str(tmp_path / "m.sp"))
    assert status == 0
    assert "long_m2: 2 ports, 101 nodes, 100 R, 101 C, 0 L" in out
    assert "PRIMA at q=8" in out and "Re Y sweep: no violation" in out


@pytest.mark.parametrize("method, said, first", [
    ("arnoldi", "arnoldi model of order 8, 8 states and 48 cards against the net's own 99 and 201",
     "* long_m2 arnoldi model of order 8"),
    ("awe", "awe model of order 5, 20 states and 148 cards against the net's own 99 and 201",
     "* long_m2 awe model of order 5"),
])
def test_model_of_another_method(nets, tmp_path, capsys, method, said, first):
    out_file = tmp_path / f"{method}.sp"
    status, out, _ = run(capsys, "model", str(nets / "long_m2.spice"), "--method", method, "--out", str(out_file))
    assert status == 0 and said in out and "Re Y sweep: no violation" in out
    assert out_file.read_text().startswith(first)
    if method == "awe":
        assert "AWE q=5: worst condition" in out


def test_elmore_model_needs_and_takes_a_pin_capacitance(nets, tmp_path, capsys):
    status, _, err = run(capsys, "model", str(nets / "long_m2.spice"), "--method", "elmore")
    assert status == 2 and "--pin-capacitance" in err
    status, out, _ = run(capsys, "model", str(nets / "long_m2.spice"), "--method", "elmore",
                         "--pin-capacitance", "2e-15", "--out", str(tmp_path / "e.sp"))
    assert status == 0 and "driver port only" in out
    drive = next(line for line in (tmp_path / "e.sp").read_text().splitlines() if line.startswith("Cdrive"))
    assert float(drive.split()[-1]) == pytest.approx(7.79806e-14 + 2e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, words, status", [
    (None, ["no such file"], 2),
    ("R1 a b 4.3x5\n", ["not a number", ":1"], 2),
    (".subckt y a b\nR1 a b 10\nC1 b 0 -1f\n.ends\n", ["C1", "must not be negative"], 2),
    (b"\x7fELF\x02\x01\x94\x00", ["not a text netlist"], 2),
])
def test_model_bad_input_is_a_message(tmp_path, capsys, text, words, status):
    net = tmp_path / "bad.spice"
    if isinstance(text, bytes):
        net.write_bytes(text)
    elif text is not None:
        net.write_text(text)
    code, _, err = run(capsys, "model", str(net))
    assert code == status
    for word in words:
        assert word in err


def test_model_whose_record_fails_is_written_and_exits_non_zero(nets, tmp_path, capsys, monkeypatch):
    real = passivity.check

    def failing(model, realised=None, text=None):
        record = real(model, realised, text)
        record.e_definite = False
        return record

    monkeypatch.setattr(delivery.passivity, "check", failing)
    status, _, err = run(capsys, "model", str(nets / "short_m1.spice"), "--out", str(tmp_path / "m.sp"))
    assert status == 1
    assert "passivity record fails on E" in err
    assert (tmp_path / "m.sp").is_file()


def test_model_prints_its_realisation_agreement_below_the_limit(nets, capsys):
    status, out, _ = run(capsys, "model", str(nets / "long_m2.spice"))
    assert status == 0
    [line] = [line for line in out.splitlines() if "realisation agreement" in line]
    assert float(line.split()[3]) <= 1e-8 and line.endswith("against the limit 1e-08")


def test_model_whose_realisation_misses_is_delivered_as_itself(nets, capsys, monkeypatch, tmp_path):
    def refuse(model):
        raise delivery.realise.RealisationError("prima q=4: the pole-residue form differs from the model by 2.5e-08",
                                                2.5e-8)

    monkeypatch.setattr(delivery.realise, "pole_residue", refuse)
    status, out, _ = run(capsys, "model", str(nets / "short_m1.spice"), "--out", str(tmp_path / "m.sp"))
    assert status == 0
    assert "short_m1: realisation agreement 2.5e-08 against the limit 1e-08" in out
    assert ("short_m1: delivered as itself, the q=4 model has no pole-residue form (prima q=4: the pole-residue form "
            "differs from the model by 2.5e-08)") in out
    assert "R" in (tmp_path / "m.sp").read_text()


def test_net_in_either_node_order_is_delivered_as_itself(capsys):
    for path in (FIXTURES / "routed" / "ihp-sg13g2" / "net143.spice", FIXTURES / "ihp-sg13g2_gcd_net143_spef_order.spice"):
        status, out, err = run(capsys, "model", str(path))
        assert status == 0, err
        assert "net143: delivered as itself, its delivered order q=18 is not below the net's own 8 internal states" in out


def test_study_with_an_unknown_sample(capsys):
    status, _, err = run(capsys, "study", "--sample", "nosample")
    assert status == 2 and "unknown sample 'nosample'" in err


def test_study_with_an_unknown_corner(capsys):
    status, _, err = run(capsys, "study", "--corner", "xx")
    assert status == 2 and "sample ci has no corner xx" in err
    status, _, err = run(capsys, "study", "--kit", "ihp-sg13g2", "--corner", "tt")
    assert status == 2 and "no corner tt in the kits chosen" in err


def test_study_with_an_unknown_kit(capsys):
    status, _, err = run(capsys, "study", "--kit", "nokit")
    assert status == 2 and "sample ci has no kit 'nokit' (it has sky130A, ihp-sg13g2)" in err


def test_bench_without_a_corner(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    status, out, err = run(capsys, "bench", "single", "--kit", "sky130A")
    assert status == 2 and "no corner" in err and out == ""
    status, out, err = run(capsys, "bench", "path", "--kit", "sky130A")
    assert status == 2 and "bench path: no corner" in err and out == ""
    status, out, err = run(capsys, "bench", "kit_tables", "--kit", "sky130A")
    assert status == 1 and "no corner" in err and out == "median_error_pct = nan\n"


def test_pending_with_no_results(tmp_path, capsys):
    status, _, err = run(capsys, "pending", "--check", "--results", str(tmp_path / "none.csv"))
    assert status == 1 and "no results of the CI study" in err


def test_unexpected_error_is_one_line(capsys, monkeypatch):
    def broken(arguments):
        raise ValueError("something odd")

    monkeypatch.setattr(cli, "_model", broken)
    monkeypatch.delenv("NEROMA_TRACEBACK", raising=False)
    status, _, err = run(capsys, "model", "any.spice")
    assert status == 3 and err.strip().startswith("neroma: internal error, ValueError: something odd")


def test_entry_point_prints_no_traceback(tmp_path):
    net = tmp_path / "bad.spice"
    net.write_text(".subckt y a b\nR1 a b 10\nC1 b 0 0.5x\n.ends\n")
    done = subprocess.run([sys.executable, "-m", "neroma", "model", str(net)], capture_output=True, text=True)
    assert done.returncode == 2
    assert "Traceback" not in done.stderr and "unknown unit" in done.stderr


def test_bench_needs_its_kit(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["bench", "kit_tables", "--corner", "typ"])
    assert stop.value.code == 2 and "--kit" in capsys.readouterr().err


def test_bench_at_a_corner_of_another_kit(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    status, out, err = run(capsys, "bench", "kit_tables", "--kit", "ihp-sg13g2", "--corner", "tt")
    assert status == 1 and out == "median_error_pct = nan\n"
    assert "kit ihp-sg13g2 has no corner 'tt' (it has typ, slow, fast)" in err
    status, out, err = run(capsys, "bench", "single", "--kit", "ihp-sg13g2", "--corner", "tt")
    assert status == 2 and out == "" and "no corner tt" in err
    status, out, err = run(capsys, "bench", "path", "--kit", "nokit", "--corner", "tt")
    assert status == 2 and out == "" and "has no kit 'nokit'" in err


@pytest.mark.ngspice
def test_kit_tables_bench_of_ihp_at_one_corner(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    status, out, err = run(capsys, "bench", "kit_tables", "--kit", "ihp-sg13g2", "--corner", "fast", "--jobs", "2")
    assert status == 0
    [line] = out.splitlines()
    name, value = line.split(" = ")
    assert name == "median_error_pct" and 0 < float(value) < 100
    assert (tmp_path / "build" / "kit_tables" / "ihp-sg13g2" / "fast" / "kit_tables.csv").is_file()


@pytest.mark.parametrize("problem", ["extract", "modelsets"])
def test_study_stops_with_a_clear_message_on_a_bad_netlist_or_model_set(capsys, monkeypatch, problem):
    from neroma import modelsets, study
    from neroma.layout import extract

    error = {"extract": extract.ExtractError("long_m2.hrhc.spice: its header names variant nominal, not hrhc"),
             "modelsets": modelsets.ModelSetError("no model set 'nokit'")}[problem]

    def broken(*arguments, **keywords):
        raise error

    monkeypatch.setattr(study, "run", broken)
    status, out, err = run(capsys, "study")
    assert status == 2 and out == "" and err == f"neroma: {error}\n"


def test_model_of_the_bus_takes_its_nets(nets, tmp_path, capsys):
    bus = str(nets / "bus2_m2.spice")
    status, _, err = run(capsys, "model", bus)
    assert status == 2 and "agg_near and vic_near have no resistor path" in err and "names its nets' ports" in err
    status, out, _ = run(capsys, "model", bus, "--nets", "2,2", "--out", str(tmp_path / "bus.sp"))
    assert status == 0 and "bus2_m2: 4 ports, 202 nodes, 200 R, 303 C, 0 L" in out
    assert (tmp_path / "bus.sp").read_text().splitlines()[1].startswith(".subckt bus2_m2_prima")
    status, out, _ = run(capsys, "model", bus, "--nets", "2,2", "--method", "elmore", "--pin-capacitance", "2e-15",
                         "--out", str(tmp_path / "elmore.sp"))
    assert status == 0 and "driver ports only" in out
    drives = [float(line.split()[-1]) for line in (tmp_path / "elmore.sp").read_text().splitlines()
              if line.startswith("Cdrive")]
    # each wire's own C to substrate, the whole coupling grounded on it, and one pin
    assert drives == pytest.approx([4.13975e-14 + 1.13636e-13 + 2e-15] * 2, rel=1e-5, abs=0)


@pytest.mark.parametrize("counts", ["2,x", "4,0", ""])
def test_model_with_garbled_nets_fails(nets, capsys, counts):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["model", str(nets / "bus2_m2.spice"), "--nets", counts])
    assert stopped.value.code == 2
    assert "--nets" in capsys.readouterr().err
