from pathlib import Path

import pytest

from raslo import bench, transient

CASES = Path(__file__).parent / "cases"


def test_body_leaves_out_title_includes_and_end():
    title, lines = transient.body(CASES / "transient_deck.sp")
    assert title == "Test deck of the transient runner"
    assert not any(line.lower().startswith((".include", ".end ")) or line.strip() == ".end" for line in lines)
    assert lines[0] == ".param tmax=0.5u"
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
    assert transient.figures(log) == ["vtap_v = 6.0e-01", "vout_peak_v = 1.2e+00", "vtap_v = 6.1e-01"]


def test_a_garbled_figure_fails():
    with pytest.raises(bench.BenchError):
        transient.figures("vout_v = 1.2.3\n")
