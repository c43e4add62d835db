import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "bench/comparator_decision.sp"
MISSING = 1000.0

# A stand-in for the comparator: dec is a waveform, the clock is the bench's own and the
# inputs stay at zero. The clock crosses half the supply 50 ps after each edge, and dec
# reaches 90% of its swing 90 ps into its 100 ps ramp.
FIXTURE = """vsupply vdda 0 1.8
vclock clk 0 pulse(0 1.8 0 100p 100p 3.025n 6.25n)
vsearch inp 0 dc 0
vreplica inn 0 dc 0
vdecision dec 0 pwl({points})
"""


def ramps(rise, fall, start=0.0):
    """dec rises `rise` ns after the 162.5 ns edge and falls `fall` ns after the 262.5 ns edge."""
    points = [(0, start)]
    if rise is not None:
        points += [(162.5 + rise, start), (162.6 + rise, 1.8)]
        level = 1.8
    else:
        level = start
    if fall is not None:
        points += [(262.5 + fall, level), (262.6 + fall, 0.0)]
    return " ".join(f"{time}n {value}" for time, value in points)


def delay(tmp_path, points, clock=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    fixture = FIXTURE.format(points=points)
    if not clock:
        fixture = fixture.replace("pulse(0 1.8 0 100p 100p 3.025n 6.25n)", "dc 0")
    (tmp_path / "fixture.sp").write_text(fixture)
    deck = DECK.read_text().replace(".include $ROOT/spice/comparator.sp", "")
    deck = deck.replace("$ROOT/bench/comparator_fixture.sp", str(tmp_path / "fixture.sp"))
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    found = [line.split(" = ")[1] for line in run.stdout.splitlines() if line.startswith("delay_ns = ")]
    assert len(found) == 1, run.stdout[-2000:]
    return float(found[0])


def test_known_delay_either_edge_worst(tmp_path):
    assert delay(tmp_path, ramps(1.5, 1.0)) == pytest.approx(1.54, abs=0.01)
    assert delay(tmp_path, ramps(1.0, 1.5)) == pytest.approx(1.54, abs=0.01)


def test_short_delay_is_not_doubled(tmp_path):
    assert delay(tmp_path, ramps(0.7, 0.7)) == pytest.approx(0.74, abs=0.01)


def test_no_second_decision_fails(tmp_path):
    assert delay(tmp_path, ramps(1.0, None)) == MISSING


def test_decision_after_the_window_fails(tmp_path):
    assert delay(tmp_path, ramps(1.0, 3.5)) == MISSING


def test_output_already_at_its_new_level_fails(tmp_path):
    assert delay(tmp_path, ramps(None, 1.0, start=1.8)) == MISSING


def test_missing_clock_fails(tmp_path):
    assert delay(tmp_path, ramps(1.0, 1.0), clock=False) == MISSING
