import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError


# Detailed-route DRC report and log

def violation(kind, net, layer):
    return (f"violation type: {kind}\n\tsrcs: net:{net}\n"
            f"\tbbox = (23.9900, 28.1800) - (24.3100, 28.2600) on Layer {layer}\n")


def route_files(folder, entries, totals):
    report, log = folder / "drc.rpt", folder / "route.log"
    report.write_text("".join(entries))
    log.write_text("".join(f"[INFO DRT-0199]   Number of violations = {total}.\n" for total in totals))
    return report, log


def test_drc_counts_each_violation(tmp_path):
    entries = [violation("Metal Spacing", "net303", "met1"), violation("Short", "_0229_", "met2")]
    assert flow.route_violations(*route_files(tmp_path, entries, [290, 2])) == 2


def test_drc_clean_report_is_empty(tmp_path):
    assert flow.route_violations(*route_files(tmp_path, [], [4, 0])) == 0


def test_drc_report_must_agree_with_the_last_iteration(tmp_path):
    with pytest.raises(FlowError, match="ends on 0"):
        flow.route_violations(*route_files(tmp_path, [violation("Short", "a", "met1")], [1, 0]))


def test_drc_garbled_line_fails(tmp_path):
    entries = [violation("Short", "a", "met1"), "Short on met1 near (1, 2)\n"]
    with pytest.raises(FlowError, match="unexpected line"):
        flow.route_violations(*route_files(tmp_path, entries, [1]))


def test_drc_missing_report_fails(tmp_path):
    report, log = route_files(tmp_path, [], [0])
    report.unlink()
    with pytest.raises(FlowError, match="cannot read"):
        flow.route_violations(report, log)


def test_drc_log_without_count_fails(tmp_path):
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations(*route_files(tmp_path, [], []))


# Corner sections of report_checks

def path(corner, delay, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: cnt[1] (input port clocked by REFCLK)\n"
            f"Endpoint: vpre[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by REFCLK)\n"
            f"Path Group: REFCLK\nPath Type: {delay}\nCorner: {corner}\n\n"
            f"   Delay     Time   Description\n"
            f"-----------------------------------------------------------\n"
            f"   4.000    4.000 v input external delay\n"
            f"            5.300   data arrival time\n"
            f"-----------------------------------------------------------\n"
            f"{slack:17.3f}   slack ({state})\n\n\n")


SLACKS = {("slow", "max"): (1.925, -0.158), ("slow", "min"): (0.566, 0.346),
          ("fast", "max"): (1.266, 0.747), ("fast", "min"): (0.505, 0.108)}


def corner_report(folder, slacks=SLACKS, reverse=False, edit=None):
    text = ""
    for (corner, delay), values in slacks.items():
        text += f"\n==== corner {corner} path_delay {delay}\n"
        for value in reversed(values) if reverse else values:
            text += path(corner, delay, value)
    if edit:
        text = edit(text)
    report = folder / "corners.rpt"
    report.write_text(text)
    return report


@pytest.mark.parametrize("reverse", [False, True])
def test_slacks_take_the_worst_path_in_either_order(tmp_path, reverse):
    worst = flow.worst_slacks(corner_report(tmp_path, reverse=reverse))
    assert worst == {("slow", "max"): -0.158, ("slow", "min"): 0.346,
                     ("fast", "max"): 0.747, ("fast", "min"): 0.108}


def test_slacks_keep_corners_and_delays_apart(tmp_path):
    slacks = {("fast", "min"): (0.2,), ("fast", "max"): (3.0,), ("slow", "min"): (0.4,), ("slow", "max"): (1.0,)}
    worst = flow.worst_slacks(corner_report(tmp_path, slacks))
    assert worst["slow", "max"] == 1.0 and worst["fast", "max"] == 3.0
    assert worst["slow", "min"] == 0.4 and worst["fast", "min"] == 0.2


def test_slacks_missing_section_fails(tmp_path):
    slacks = {key: value for key, value in SLACKS.items() if key != ("fast", "min")}
    with pytest.raises(FlowError, match="no section for corner fast, path_delay min"):
        flow.worst_slacks(corner_report(tmp_path, slacks))


def test_slacks_empty_section_fails(tmp_path):
    report = corner_report(tmp_path, edit=lambda text: text + "\n==== corner fast path_delay min\nNo paths found.\n")
    with pytest.raises(FlowError, match="no paths"):
        flow.worst_slacks(report)


def test_slacks_unparsed_value_fails(tmp_path):
    report = corner_report(tmp_path, edit=lambda text: text.replace("0.346   slack (MET)", "INF   slack (MET)"))
    with pytest.raises(FlowError, match="unparsed slack line"):
        flow.worst_slacks(report)


def test_slacks_path_of_another_corner_fails(tmp_path):
    report = corner_report(tmp_path, {**SLACKS, ("slow", "min"): (0.566,)},
                           edit=lambda text: text.replace("Path Type: min\nCorner: slow", "Path Type: min\nCorner: fast"))
    with pytest.raises(FlowError, match="another corner"):
        flow.worst_slacks(report)


def test_slacks_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow.worst_slacks(tmp_path / "corners.rpt")


# Derates as write_sdc gives them back

def sdc(folder, lines):
    path = folder / "final.sdc"
    path.write_text("current_design safvane_ctrl\ncreate_clock -name REFCLK -period 10.0000 [get_ports {refclk}]\n"
                    + "".join(line + "\n" for line in lines))
    return path


def test_derate_design_wide(tmp_path):
    lines = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]
    assert flow.derate_pct(sdc(tmp_path, lines)) == 5


@pytest.mark.parametrize("early, late, answer", [(0.90, 1.05, 5), (0.95, 1.10, 5), (0.97, 1.05, 3), (0.95, 1.02, 2)])
def test_derate_takes_the_smaller_side(tmp_path, early, late, answer):
    lines = [f"set_timing_derate -early {early:.4f}", f"set_timing_derate -late {late:.4f}"]
    assert flow.derate_pct(sdc(tmp_path, lines)) == pytest.approx(answer)


@pytest.mark.parametrize("cell, net", [(1.05, 1.04), (1.04, 1.05)])
def test_derate_takes_the_smaller_of_cells_and_nets(tmp_path, cell, net):
    lines = ["set_timing_derate -early 0.9500", f"set_timing_derate -cell_delay -late {cell:.4f}",
             f"set_timing_derate -net_delay -late {net:.4f}"]
    assert flow.derate_pct(sdc(tmp_path, lines)) == pytest.approx(4)


def test_derate_on_named_cells_does_not_count(tmp_path):
    lines = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
             "set_timing_derate -cell_delay -late 1.1000 [get_lib_cells {sky130_fd_sc_hd__tt_025C_1v80/*}]"]
    assert flow.derate_pct(sdc(tmp_path, lines)) == 5


def test_derate_missing_on_nets_fails(tmp_path):
    lines = ["set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -cell_delay -late 1.0500"]
    with pytest.raises(FlowError, match="net_delay"):
        flow.derate_pct(sdc(tmp_path, lines))


def test_derate_on_data_alone_fails(tmp_path):
    lines = ["set_timing_derate -early 0.9500", "set_timing_derate -late -data 1.0500"]
    with pytest.raises(FlowError, match="late derate on cell_delay of clock"):
        flow.derate_pct(sdc(tmp_path, lines))


def test_derate_absent_fails(tmp_path):
    with pytest.raises(FlowError, match="no early derate"):
        flow.derate_pct(sdc(tmp_path, []))


def test_derate_garbled_fails(tmp_path):
    with pytest.raises(FlowError, match="unparsed derate"):
        flow.derate_pct(sdc(tmp_path, ["set_timing_derate -early -late 0.9500"]))


# Size from the final metrics

def test_size_read_from_metrics(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({"finish__design__instance__count__stdcell": 1987,
                                   "finish__design__instance__area__stdcell": 14787.0}))
    assert flow.design_size(metrics) == (1987, 14787.0)


def test_size_without_area_fails(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({"finish__design__instance__count__stdcell": 1987}))
    with pytest.raises(FlowError, match="no cell count or area"):
        flow.design_size(metrics)
