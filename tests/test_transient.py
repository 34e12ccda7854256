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


def test_figures_keep_every_printed_value_in_order():
    log = "Circuit: x\nvtap_v = 6.0e-01\nvout_peak_v = 1.2e+00 at= 1e-04\nNo. of Data Rows : 3\nvtap_v = 6.1e-01\n"
    assert transient.figures(log) == ["vtap_v = 0.6", "vout_peak_v = 1.2", "vtap_v = 0.61"]


def test_a_garbled_or_not_finite_figure_fails():
    for log in ("vout_v = 1.2.3\n", "vout_v = nan\n"):
        with pytest.raises(bench.BenchError):
            transient.figures(log)
