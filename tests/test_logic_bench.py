import re
import sys
from pathlib import Path

import pytest

from model import loop

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/logic"))

import run  # noqa: E402
from cases import trim_code, trim_presets  # noqa: E402
from closed_loop import RTL, LogicError  # noqa: E402

LATCHED = """module safvane_ctrl(input logic clk, input logic en, input logic d, output logic q, output logic r);
  always_latch if (en) q <= d;
  always_ff @(posedge clk) r <= d;
endmodule
"""


def test_latch_counted(tmp_path):
    source = tmp_path / "latched.sv"
    source.write_text(LATCHED)
    assert run.latches(tmp_path, source) == 1


def test_flops_are_not_latches(tmp_path):
    source = tmp_path / "flopped.sv"
    source.write_text(LATCHED.replace("always_latch if (en) q <= d;", "always_ff @(posedge clk) q <= d;"))
    assert run.latches(tmp_path, source) == 0


def test_broken_source_fails_synthesis(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module safvane_ctrl(input logic a;\n")
    with pytest.raises(LogicError):
        run.latches(tmp_path, source)


def without_reset(name, tmp_path):
    text = RTL.read_text()
    line = re.compile(rf"^ +{name} +<= [^;]+;\n", re.M)
    assert len(line.findall(text)) >= 1
    source = tmp_path / f"no_reset_{name}.sv"
    source.write_text(line.sub("", text, count=1))
    return source


def test_reset_test_counts_an_unreset_output(tmp_path):
    assert run.reset_test(tmp_path, without_reset("cnt_en", tmp_path)) == 1


def test_reset_test_counts_every_bit_of_a_bus(tmp_path):
    assert run.reset_test(tmp_path, without_reset("icp", tmp_path)) == 5


def test_reset_test_fails_on_a_broken_source(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module safvane_ctrl(;\n")
    with pytest.raises(LogicError):
        run.reset_test(tmp_path, source)


@pytest.mark.parametrize("n, low, high, target, code", [
    (8, 236, 256, 154, 15),   # 15.4
    (6, 0, 21, 154, 11),      # 11.0
    (6, 0, 22, 154, 11),      # 10.5 rounds up
    (6, 0, 23, 154, 10),      # 10.04
    (8, 0, 9, 154, 31),       # 34.2, held at 31
    (8, 111, 131, 183, 18),   # 18.3
    (6, 0, 61, 183, 5),       # 4.5 rounds up
    (6, 0, 62, 183, 4),       # 4.43
    (6, 0, 9, 183, 31),       # 30.5 rounds up to 31
    (8, 0, 1, 183, 31),       # 366, held at 31
    (8, 130, 130, 183, 31),   # no gain
    (8, 131, 111, 183, 31),   # falling gain
    (6, 0, 400, 20, 1),       # 0.08, held at 1
])
def test_trim_code(n, low, high, target, code):
    assert trim_code(n, low, high, target) == code


def test_trim_code_agrees_with_model():
    # the bench's rounding and the model's emulation of the logic's divider, over every count difference
    for n in (6, 8):
        for delta in range(-2, 400):
            assert trim_code(n, 100, 100 + delta) == loop.trim_code(n, delta), (n, delta)


@pytest.mark.parametrize("searched, codes", [(16, (12, 20)), (4, (0, 8)), (3, (0, 8)), (0, (0, 8)), (27, (23, 31)),
                                             (28, (23, 31)), (31, (23, 31))])
def test_trim_presets(searched, codes):
    assert trim_presets(searched) == codes
    assert loop.trim_presets(searched) == codes
