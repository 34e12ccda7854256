from pathlib import Path

import pytest

from raslo import bench, transient

CASES = Path(__file__).parent / "cases"


def test_body_names_includes_from_the_deck_folder_and_leaves_out_end():
    title, lines = transient.body(CASES / "transient_deck.sp")
    assert title == "Test deck of the transient runner"
    assert lines[:2] == [f'.include "{(CASES.parent / "ip" / "raslo.sp").resolve()}"',
                         f'.include "{(CASES / "frame.sp").resolve()}"']
    assert lines[-1] == ".endc"


def test_tight_lines_are_the_marked_ones():
    _, lines = transient.body(CASES / "transient_deck.sp")
    assert transient.tight_lines(lines) == [".option trtol=1 chgtol=1e-15", ".param tmax=0.25u"]


def test_a_deck_without_tight_lines_fails():
    with pytest.raises(bench.BenchError, match="tight"):
        transient.tight_lines([".option trtol=3", ".control", ".endc"])


def test_tight_lines_and_header_parameters_come_after_the_deck():
    setting = {"header": str(CASES / "transient_header.spice"), "netlist": "/cells.spice"}
    _, lines = transient.body(CASES / "transient_deck.sp")
    deck = transient.deck(setting, "title", lines, transient.tight_lines(lines))
    assert deck[1] == f'.include "{setting["header"]}"'
    assert deck.index(".option trtol=1 chgtol=1e-15") > deck.index(".option trtol=3 chgtol=1e-14")
    assert deck[-2:] == [".param vdd=2.5", ".param mode=1"]


def test_the_second_set_comes_between_the_own_and_the_tight_set():
    _, lines = transient.body(CASES / "transient_deck.sp")
    assert transient.tolerance_sets("startup", lines) == [
        ("own", "startup", []),
        ("second", "startup_second", [".option trtol=2"]),
        ("tight", "startup_tight", [".option trtol=1 chgtol=1e-15", ".param tmax=0.25u"]),
    ]


def test_a_deck_without_second_lines_goes_on_to_the_tight_set():
    lines = [".option trtol=3", "* tight: .option chgtol=1e-15"]
    assert [used for used, _, _ in transient.tolerance_sets("hold", lines)] == ["own", "tight"]


def fake_runs(monkeypatch, tmp_path, outcomes):
    """Runs of the deck that end as `outcomes` says, one per run name: 'stop', 'error' or a log."""
    setting = {"header": str(CASES / "transient_header.spice"), "netlist": "/cells.spice", "dir": str(tmp_path)}
    monkeypatch.setattr(transient.bench, "environment", lambda: setting)
    ran = []

    def run(lines, folder, name):
        ran.append(name)
        outcome = outcomes[name]
        log = {"stop": "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n",
               "error": "Error: no such vector\n"}.get(outcome, outcome)
        (Path(folder) / f"{name}.log").write_text(log)
        if outcome in ("stop", "error"):
            raise bench.BenchError(f"ngspice failed on {name}")
        return log

    monkeypatch.setattr(transient.bench, "run", run)
    return ran


def test_a_stop_at_the_own_set_is_run_again_at_the_second(monkeypatch, tmp_path, capsys):
    ran = fake_runs(monkeypatch, tmp_path, {"transient_deck": "stop", "transient_deck_second": "vout_v = 1.2\n"})
    transient.run(CASES / "transient_deck.sp")
    assert ran == ["transient_deck", "transient_deck_second"]
    assert capsys.readouterr().out.splitlines() == ["vout_v = 1.2", "second_set = 1", "tight_set = 0"]


def test_a_stop_at_the_second_set_is_run_again_at_the_tight(monkeypatch, tmp_path, capsys):
    ran = fake_runs(monkeypatch, tmp_path, {"transient_deck": "stop", "transient_deck_second": "stop",
                                            "transient_deck_tight": "vout_v = 1.2\n"})
    transient.run(CASES / "transient_deck.sp")
    assert ran == ["transient_deck", "transient_deck_second", "transient_deck_tight"]
    assert capsys.readouterr().out.splitlines() == ["vout_v = 1.2", "second_set = 0", "tight_set = 1"]


def test_the_own_set_reaching_its_end_is_the_only_run(monkeypatch, tmp_path, capsys):
    ran = fake_runs(monkeypatch, tmp_path, {"transient_deck": "vout_v = 1.2\n"})
    transient.run(CASES / "transient_deck.sp")
    assert ran == ["transient_deck"]
    assert capsys.readouterr().out.splitlines() == ["vout_v = 1.2", "second_set = 0", "tight_set = 0"]


@pytest.mark.parametrize("outcomes", [
    {"transient_deck": "error"},
    {"transient_deck": "stop", "transient_deck_second": "error"},
    {"transient_deck": "stop", "transient_deck_second": "stop", "transient_deck_tight": "stop"},
])
def test_another_failure_or_a_stop_at_the_tight_set_fails(monkeypatch, tmp_path, capsys, outcomes):
    ran = fake_runs(monkeypatch, tmp_path, outcomes)
    with pytest.raises(bench.BenchError):
        transient.run(CASES / "transient_deck.sp")
    assert ran == list(outcomes)
    assert "tight_set" not in capsys.readouterr().out


def test_figures_keep_every_printed_value_in_order():
    log = "Circuit: x\nvtap_v = 6.0e-01\nvout_peak_v = 1.2e+00 at= 1e-04\nNo. of Data Rows : 3\nvtap_v = 6.1e-01\n"
    assert transient.figures(log) == ["vtap_v = 0.6", "vout_peak_v = 1.2", "vtap_v = 0.61"]


def test_a_garbled_or_not_finite_figure_fails():
    for log in ("vout_v = 1.2.3\n", "vout_v = nan\n"):
        with pytest.raises(bench.BenchError):
            transient.figures(log)
