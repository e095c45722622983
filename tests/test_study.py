import pytest

from neroma import study
from neroma.benches import networks, path, runner
from neroma.layout import extract
from neroma.parasitics import spice


def test_ci_sample_runs_both_kits_with_their_corners_and_variants():
    found = study.sample_cases("ci")
    assert [kit.name for kit, _ in found] == ["sky130A", "ihp-sg13g2"]
    for kit, chosen in found:
        drawn = [case for case in chosen if case.variant != networks.ROUTED_VARIANT and not case.victim
                 and case.net != path.NET]
        paths = [case for case in chosen if case.net == path.NET]
        buses = [case for case in chosen if case.victim]
        assert len(drawn) == 72 and len({case.key for case in chosen}) == len(chosen)
        assert {case.net for case in drawn} == {"short_m1", "long_m2", "fork_m2", "top_long"}
        assert {case.driver for case in drawn} == set(kit.cells)
        # three drivers, both edges, victim low and high, three corners
        assert len(buses) == 36 and {case.net for case in buses} == {"bus2_m2"}
        assert {case.driver for case in buses} == set(kit.cells)
        assert {(case.corner, case.variant) for case in buses} == {(name, corner.rc) for name, corner in kit.corners.items()}
        assert {(case.rising, case.victim) for case in buses} == {(True, "low"), (True, "high"), (False, "low"),
                                                                  (False, "high")}
        # both edges at each corner, on the corner's own extraction of the three nets
        assert len(paths) == 6 and {(case.driver, case.receiver) for case in paths} == {(kit.path[0], kit.path[2])}
        assert {(case.corner, case.variant, case.rising) for case in paths} == {
            (name, corner.rc, rising) for name, corner in kit.corners.items() for rising in (True, False)}
    variants = {(case.kit, case.corner, case.variant) for _, chosen in found for case in chosen}
    assert variants == {("sky130A", "tt", "nominal"), ("sky130A", "ss", "hrhc"), ("sky130A", "ff", "lrlc"),
                        ("ihp-sg13g2", "typ", "nominal"), ("ihp-sg13g2", "slow", "hrhc"),
                        ("ihp-sg13g2", "fast", "lrlc"), ("sky130A", "tt", "routed"), ("ihp-sg13g2", "typ", "routed")}


@pytest.mark.parametrize("kit, platform, corner, buffer", [("sky130A", "sky130hd", "tt", "sky130_fd_sc_hd__buf_2"),
                                                           ("ihp-sg13g2", "ihp-sg13g2", "typ", "sg13g2_buf_4")])
def test_routed_part_drives_every_routed_net_with_the_buffer(kit, platform, corner, buffer):
    [(_, chosen)] = study.sample_cases("ci", [kit])
    routed = [case for case in chosen if case.variant == networks.ROUTED_VARIANT]
    files = sorted((networks.ROOT / "tests" / "fixtures" / "routed" / platform).glob("*.spice"))
    assert len(files) == 13
    assert sorted({case.net for case in routed}) == sorted(path.stem for path in files)
    assert len(routed) == 2 * len(files)
    assert {(case.corner, case.driver) for case in routed} == {(corner, buffer)}
    # read from the flow's SPEF, with the pin names that the SPICE form spells with _
    network = networks.prepare(kit, "net_1", networks.ROUTED_VARIANT).network
    assert network.source.endswith("gcd.spef")
    assert [networks.spef.safe(port) for port in network.ports] == spice.read(
        networks.ROOT / "tests" / "fixtures" / "routed" / platform / "net_1.spice").ports


def test_a_routed_net_that_is_not_there_fails():
    with pytest.raises(FileNotFoundError, match="gcd.spef: 0 nets named nonet"):
        networks.prepare("sky130A", "nonet", networks.ROUTED_VARIANT)


def test_sample_narrowed_to_one_kit_and_corner():
    [(kit, chosen)] = study.sample_cases("ci", ["ihp-sg13g2"], ["slow"])
    assert kit.name == "ihp-sg13g2" and len(chosen) == 24 + 12 + 2
    assert {(case.corner, case.variant, case.receiver) for case in chosen} == {("slow", "hrhc", "sg13g2_nor2_2")}


def test_each_variant_reads_its_own_netlist():
    nominal = networks.prepare("ihp-sg13g2", "long_m2").network
    high = networks.prepare("ihp-sg13g2", "long_m2", "hrhc").network
    low = networks.prepare("ihp-sg13g2", "long_m2", "lrlc").network

    def total(network, kind):
        return sum(element.value for element in network.of_kind(kind))

    assert total(nominal, "R") == pytest.approx(440, rel=1e-9, abs=0)
    assert total(high, "R") == pytest.approx(515, rel=1e-9, abs=0)
    assert total(low, "R") == pytest.approx(365, rel=1e-9, abs=0)
    assert total(low, "C") < total(nominal, "C") < total(high, "C")


def test_a_netlist_whose_header_names_another_variant_fails(tmp_path, monkeypatch):
    real = (networks.ROOT / "tests" / "cases" / "nets" / "ihp-sg13g2" / "short_m1.spice").read_text()
    folder = tmp_path / "tests" / "cases" / "nets" / "nokit"
    folder.mkdir(parents=True)
    (folder / "short_m1.hrhc.spice").write_text(real)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(extract.ExtractError, match="names variant nominal, not hrhc"):
        networks.net_file("nokit", "short_m1", "hrhc")
    with pytest.raises(FileNotFoundError, match="short_m1.lrlc.spice of nokit"):
        networks.net_file("nokit", "short_m1", "lrlc")


def test_short_names_drop_each_kit_prefix():
    assert networks.short("sky130_fd_sc_hd__nand3_1") == "nand3_1"
    assert networks.short("sg13g2_nor2_2") == "nor2_2"


def test_study_runs_the_tables_of_every_kit_and_corner_and_reports_them(tmp_path, monkeypatch):
    from neroma import characterise, modelsets, paper, report

    calls, written = [], {}

    def tables(kit, corner, jobs, folder, progress):
        calls.append((kit.name, corner))
        return [characterise.Row("cell", "rise", 1e-10, 1e-15, "delay", 1.0, 1.1, 10.0 * len(calls), str(folder))]

    def compare(kit, corners, folder, jobs=None):
        if kit.name != "sky130A":
            raise modelsets.NothingToCompare(f"kit {kit.name} has one model set only")
        return ["rows"]

    monkeypatch.setattr(runner, "run_all", lambda kit, chosen, folder, jobs=None, keep=False: [])
    monkeypatch.setattr(characterise, "kit_tables", tables)
    monkeypatch.setattr(modelsets, "compare", compare)
    monkeypatch.setattr(modelsets, "report_lines", lambda rows: ["model set lines"])
    monkeypatch.setattr(study.sta_bench, "run", lambda kit, chosen, played, folder, jobs, keep:
                        ([], study.sta_bench.Summary(kit.name)))
    monkeypatch.setattr(study.sta_bench, "lines", lambda summary: [f"OpenSTA lines of {summary.kit}"])
    monkeypatch.setattr(study.path, "timed", lambda kit, chosen, played, folder, jobs, keep:
                        ([], [f"path lines of {kit.name}"]))
    monkeypatch.setattr(study, "second_calculation", lambda kit, chosen, played, folder: [f"sums of {kit.name}"])
    monkeypatch.setattr(paper, "run", lambda folder, jobs=None: "line")
    monkeypatch.setattr(paper, "report_lines", lambda result: ["lossy line lines"])
    monkeypatch.setattr(report, "write", lambda rows, folder, run, command, seconds, tables, sections:
                        written.update(tables=tables, sections=sections, command=command))
    study.run("ci", "unit", 1, out=tmp_path)
    assert calls == [("sky130A", "tt"), ("sky130A", "ss"), ("sky130A", "ff"),
                     ("ihp-sg13g2", "typ"), ("ihp-sg13g2", "slow"), ("ihp-sg13g2", "fast")]
    assert [(key, figures["median"], figures["count"]) for key, figures in written["tables"].items()] == [
        (call, 10.0 * number, 1) for number, call in enumerate(calls, 1)]
    assert written["sections"] == [("Model sets of sky130A", ["model set lines"]),
                                   ("OpenSTA on sky130A", ["OpenSTA lines of sky130A", "path lines of sky130A"]),
                                   ("Second calculation of the path delay, sky130A", ["sums of sky130A"]),
                                   ("Model sets of ihp-sg13g2", ["Not run: kit ihp-sg13g2 has one model set only"]),
                                   ("OpenSTA on ihp-sg13g2", ["OpenSTA lines of ihp-sg13g2", "path lines of ihp-sg13g2"]),
                                   ("Second calculation of the path delay, ihp-sg13g2", ["sums of ihp-sg13g2"]),
                                   ("The paper's lossy line", ["lossy line lines"])]
    assert (tmp_path / "unit" / "kit_tables" / "ihp-sg13g2" / "slow" / "kit_tables.csv").is_file()
    assert written["command"] == "neroma study --sample ci --run unit"


def test_kit_without_a_flow_platform_has_no_routed_nets(monkeypatch):
    import dataclasses

    from neroma import kits

    real = kits.load("sky130A")
    monkeypatch.setattr(networks.kits, "load", lambda name: dataclasses.replace(real, platform=""))
    with pytest.raises(FileNotFoundError, match="kit sky130A names no flow platform"):
        networks.routed_nets("sky130A")


def test_routed_nets_of_nokit_fail():
    from neroma import kits

    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        networks.routed_nets("nokit")


def test_results_file_has_its_header_at_once_and_takes_rows_in_batches(tmp_path):
    import csv

    path = tmp_path / "out" / "results.csv"
    results = study.Results(path, ["key", "delay_ps"])
    assert path.read_text().splitlines() == ["key,delay_ps"]
    results.add([{"key": "a", "delay_ps": 12.3456789, "other": 1}])
    results.add([{"key": "b"}, {"key": "c", "delay_ps": float("nan")}])
    with open(path) as handle:
        assert list(csv.DictReader(handle)) == [{"key": "a", "delay_ps": "12.3457"}, {"key": "b", "delay_ps": ""},
                                                {"key": "c", "delay_ps": "nan"}]
    study.Results(path, ["key"])
    assert path.read_text().splitlines() == ["key"]
