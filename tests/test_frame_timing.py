import re
from pathlib import Path

import pytest

from luzsum import cells_netlist, directed

ROOT = Path(__file__).resolve().parents[1]


def parameters(text):
    """{name: value} of the .param lines in text, values as written."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            found |= dict(re.findall(r"(\w+)=(\S+)", line))
    return found


def seconds(value):
    return float(value.rstrip("n")) * 1e-9


def braced_names(path):
    names = set()
    for expression in re.findall(r"\{([^}]*)\}", path.read_text()):
        names |= set(re.findall(r"[A-Za-z_]\w*", expression))
    return names


# FRAME START
def test_frame_zero_follows_the_synchroniser():
    first_edge = directed.CLOCK_START_NS + directed.CLOCK_EDGE_NS / 2
    assert directed.FIRST_FRAME_NS == pytest.approx(first_edge + 2 * directed.CYCLE_NS)
    assert directed.RESET_RELEASE_NS + directed.RESET_EDGE_NS < directed.CLOCK_START_NS


def test_stimulus_carries_the_frame_timing():
    vectors = directed.read(ROOT / "tests/cases/directed.csv")
    found = parameters(directed.stimulus(vectors))
    assert seconds(found["frame0"]) == pytest.approx(directed.FIRST_FRAME_NS * 1e-9)
    assert seconds(found["frame_period"]) == pytest.approx(directed.FRAME_NS * 1e-9)
    assert int(found["frames"]) == len(vectors)
    assert seconds(found["clock_start"]) == pytest.approx(directed.CLOCK_START_NS * 1e-9)
    assert seconds(found["reset_release"]) == pytest.approx(directed.RESET_RELEASE_NS * 1e-9)


def test_inputs_move_before_each_frame_start():
    vectors = [("low", [1] * 16, [0.5] * 16), ("high", [1] * 16, [1.5] * 16)]
    line = next(line for line in directed.stimulus(vectors).splitlines() if line.startswith("vin0 "))
    times = [float(time) for time in re.findall(r"([\d.]+)n", line)]
    assert times[1] == pytest.approx(directed.frame_start_ns(1) - directed.INPUT_LEAD_NS)


@pytest.mark.parametrize("deck", ["bench/column_fixture.sp", "bench/column.sp", "bench/power.sp", "bench/core.sp"])
def test_decks_take_their_times_from_the_stimulus(deck):
    timing = set(parameters(directed.timing(1)))
    used = braced_names(ROOT / deck) & {"frame0", "frame_period", "frames", "clock_start", "clock_edge",
                                        "reset_release", "reset_edge"}
    assert used <= timing
    text = (ROOT / deck).read_text()
    assert not re.search(r"(?im)^\s*tran\s+\S+\s+[\d.]+n", text), "a literal stop time"
    assert not re.search(r"(?im)^\s*\.param\s+frame0", text)


# KIT-CELL NETLIST
def tie_netlist(pins):
    return {"modules": {"sar_logic": {
        "ports": {name: {"direction": "input", "bits": [index + 2]} for index, name in enumerate(cells_netlist.PORT_ORDER[:-2])},
        "cells": {"tie": {"type": "sky130_fd_sc_hd__conb_1", "connections": pins}},
    }}}


KIT = {"sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]}


def test_unused_tie_output_gets_a_net_of_its_own():
    instances, counts = cells_netlist.build_netlist(tie_netlist({"HI": [2]}), KIT)
    assert instances == ["x0 vss vss vddd vddd clk open0_lo sky130_fd_sc_hd__conb_1"]
    assert counts == {"sky130_fd_sc_hd__conb_1": 1}


def test_unconnected_input_still_fails():
    kit = {"sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO", "A"]}
    with pytest.raises(cells_netlist.MappingError):
        cells_netlist.build_netlist(tie_netlist({"HI": [2]}), kit)
