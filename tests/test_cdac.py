import pytest

from luzsum import cdac

NETLIST = """* cdac, extracted by Magic
.subckt other top rep
C0 top vss 1f
.ends other
.subckt cdac vin vcm top rep vss
X0 top xb5_bot sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85
X1 rep xbr_bot sky130_fd_pr__cap_mim_m3_1 l=1.85 w=1.85
Cw0 top vss 4e-15
Cw1 xb5_bot top 2f
Cw2 rep vss 0.003p
Cw3 rep
+ xbr_bot 5e-15
Cw4 top top 9f
Cw5 vrefp vrefn 7f
.ends cdac
"""


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_plate_parasitics_from_a_known_netlist(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert cdac.main(["--netlist", str(path)]) == 0
    found = figures(capsys)
    assert found["top_parasitic_ff"] == pytest.approx(6.0)
    assert found["rep_parasitic_ff"] == pytest.approx(8.0)


def test_plates_are_not_swapped(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("Cw0 top vss 4e-15", "Cw0 top vss 40e-15"))
    assert cdac.main(["--netlist", str(path)]) == 0
    found = figures(capsys)
    assert found["top_parasitic_ff"] == pytest.approx(42.0)
    assert found["rep_parasitic_ff"] == pytest.approx(8.0)


def test_values_and_suffixes():
    assert cdac.value("45f") == pytest.approx(45e-15)
    assert cdac.value("0.045p") == pytest.approx(45e-15)
    assert cdac.value("4.5e-14") == pytest.approx(45e-15)
    assert cdac.value("1meg") == pytest.approx(1e6)
    with pytest.raises(cdac.NetlistError):
        cdac.value("4.5x")


def test_schematic_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cdac top rep\nX0 top bot sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m=32\n.ends cdac\n")
    assert cdac.main(["--netlist", str(path)]) == 0
    assert figures(capsys) == {}


def test_missing_or_garbled_input_fails(tmp_path):
    assert cdac.main(["--netlist", str(tmp_path / "absent.spice")]) == 1
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("Cw2 rep vss 0.003p", "Cw2 rep vss three"))
    assert cdac.main(["--netlist", str(path)]) == 1
    path.write_text(NETLIST.replace(".ends cdac\n", ""))
    assert cdac.main(["--netlist", str(path)]) == 1
    path.write_text(NETLIST.replace("Cw5 vrefp vrefn 7f", "Cw5 vrefp vrefn"))
    assert cdac.main(["--netlist", str(path)]) == 1
