import re

import pytest

from scripts import crossings
from scripts.crossings import CrossingError, crossing_deck, figure_patterns, measured_names, parse_figures

DECK = """* title line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/delay_line.spice
.include benches/common/drivers.spice
.param vdd=1.8
.param band=11
.control
set num_threads=1
meas tran vnw_v avg v(vnw) from=1n to=2n
print vnw_v
foreach code 0 1
  echo "f_b{$code}_v{$tag} = $&f_run"
end
echo "count = $&count"
.endc
.end
"""


# Figures in a log

def figures_of(log):
    return parse_figures(log, figure_patterns(DECK), measured_names(DECK))


def test_figures_known_answers():
    log = ("vnw_v               =  1.600000e+00 from=  1.000000e-09 to=  2.000000e-09\n"
           "vnw_v = 1.639038e+00\nf_b0_v045 = 360.1\nf_b1_v045 = 402.5\nt_first = 5e-9\ncount = 300\n")
    figures, problems = figures_of(log)
    assert problems == []
    assert figures == {"vnw_v": 1.639038, "f_b0_v045": 360.1, "f_b1_v045": 402.5, "count": 300}


@pytest.mark.parametrize("line, problem", [
    ("count = ", "unparsed"),
    ("count = nan", "count is nan"),
    ("count = 3 apples", "unparsed"),
    ("count = twelve", "unparsed"),
])
def test_garbled_figure_is_a_problem(line, problem):
    log = f"vnw_v = 1.6\nf_b0_v045 = 360\n{line}\n"
    _, problems = figures_of(log)
    assert any(problem in text for text in problems)


def test_missing_figures_are_problems():
    figures, problems = figures_of("vnw_v = 1.6\n")
    assert figures == {"vnw_v": 1.6}
    assert sorted(problems) == ["count not printed", r"f_b\w+?_v\w+? not printed"]


def test_empty_log_gives_nothing():
    figures, problems = figures_of("")
    assert figures == {} and len(problems) == 3


# Deck for a crossing

def test_deck_takes_the_crossing(monkeypatch):
    monkeypatch.setattr(crossings.harness, "kit_section", lambda process, passives: f"* kit {process} {passives}")
    text = crossing_deck(DECK, crossings.BY_NAME["fast_hot"], "/lines/drawn.spice")
    lines = text.splitlines()
    assert lines[0] == "* title line"
    assert lines[1:3] == ["* kit ff low", ".temp 125"]
    assert ".param vdd=1.71" in lines and ".param band=11" in lines and ".param vdd=1.8" not in lines
    assert ".include /lines/drawn.spice" in lines
    assert f".include {crossings.ROOT}/benches/common/drivers.spice" in lines
    assert not re.search(r"(?m)^\.lib", text)


@pytest.mark.parametrize("change", [
    lambda deck: deck.replace(".param vdd=1.8\n", ""),
    lambda deck: deck.replace(".param vdd=1.8\n", ".param vdd=1.8\n.param vdd=1.8\n"),
    lambda deck: deck.replace(" tt\n", " ss\n", 1),
    lambda deck: deck.replace(".param band=11\n", ".param band=11\n.temp 27\n"),
    lambda deck: deck.replace("set num_threads=1\n", ""),
])
def test_deck_that_does_not_fit_fails(change, monkeypatch):
    monkeypatch.setattr(crossings.harness, "kit_section", lambda process, passives: "* kit")
    with pytest.raises(CrossingError):
        crossing_deck(change(DECK), crossings.BY_NAME["slow_cold"], None)
