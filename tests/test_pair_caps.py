import pytest

from luzsum import pair_caps

NETLIST = """* comparator, extracted by Magic
.subckt comparator inp inn clk en dec vdda vss
X0 drainp inp tail vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=6.5 as=1.5 ps=6.5 w=6 l=1
X1 drainn inn tail vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=5.5 as=1.5 ps=6.5 w=6 l=1
Cw0 drainp vss 3e-15
Cw1 drainn vss 1.5f
Cw2 drainp drainn 0.5f
Cw3 drainn vss 0.25f
.ends comparator
"""


def write(tmp_path, text):
    path = tmp_path / "comparator.spice"
    path.write_text(text)
    return path


def test_totals_difference_and_coupling(tmp_path):
    couplings, junctions = pair_caps.read(write(tmp_path, NETLIST))
    figures = pair_caps.pair_figures(couplings, junctions, "drainp", "drainn")
    assert figures["first_fF"] == pytest.approx(3.5)
    assert figures["second_fF"] == pytest.approx(2.25)
    assert figures["difference_fF"] == pytest.approx(1.25)
    assert figures["between_fF"] == pytest.approx(0.5)
    assert figures["junction_area_difference_um2"] == pytest.approx(0.3)


def test_difference_follows_the_order(tmp_path):
    couplings, junctions = pair_caps.read(write(tmp_path, NETLIST))
    forward = pair_caps.pair_figures(couplings, junctions, "drainp", "drainn")
    backward = pair_caps.pair_figures(couplings, junctions, "drainn", "drainp")
    assert backward["difference_fF"] == pytest.approx(-forward["difference_fF"])
    assert backward["junction_area_difference_um2"] == pytest.approx(-0.3)


def test_command_prints_figures(tmp_path, capsys):
    assert pair_caps.main([str(write(tmp_path, NETLIST)), "drainp:drainn"]) == 0
    assert "drainp_drainn_difference_fF = 1.250" in capsys.readouterr().out


@pytest.mark.parametrize("text, pairs", [
    (NETLIST.replace("0.5f", "0.5q"), ["drainp:drainn"]),
    (NETLIST.replace("Cw3 drainn vss 0.25f", "Cw3 drainn vss"), ["drainp:drainn"]),
    (NETLIST, ["drainp:latchp"]),
    (NETLIST, ["drainp"]),
    ("* comparator, extracted by Magic\n", ["drainp:drainn"]),
])
def test_garbled_input_fails(tmp_path, text, pairs):
    assert pair_caps.main([str(write(tmp_path, text)), *pairs]) == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pair_caps.NetlistError):
        pair_caps.read(tmp_path / "absent.spice")
