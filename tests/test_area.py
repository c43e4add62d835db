import pytest

from luzsum import area

NETLIST = """.subckt top a b vss
.subckt unit a b vss k=1
xm a b vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.2 m={k}
xc a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
.ends unit
xu1 a b vss unit k=2
xu2 a b vss unit k=1 m=3
.ends top
"""


def test_footprint_counts_nested_units_with_their_multipliers():
    transistors, capacitors = area.footprint("top", area.subcircuits(NETLIST))
    one_transistor = (1.4 + area.WIDTH_MARGIN_UM) * (0.2 + 2 * area.DIFFUSION_UM)
    one_plate = (2 + area.CAPM_SPACING_UM) * (3 + area.CAPM_SPACING_UM)
    assert transistors == pytest.approx((2 + 3) * one_transistor)
    assert capacitors == pytest.approx((1 + 3) * one_plate)


def test_unknown_model_fails():
    with pytest.raises(area.NetlistError):
        area.footprint("top", area.subcircuits(NETLIST.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet")))


def test_garbled_size_fails():
    with pytest.raises(area.NetlistError):
        area.footprint("top", area.subcircuits(NETLIST.replace("w=1.4", "w=1.4x")))


def test_footprints_read_every_block(tmp_path):
    for block in area.BLOCKS:
        (tmp_path / f"{block}.sp").write_text(NETLIST.replace("top", block))
    rules = area.footprints(tmp_path)
    assert set(rules) == set(area.BLOCKS)
    assert rules["cdac"] == pytest.approx(sum(area.footprint("top", area.subcircuits(NETLIST))))


def test_missing_block_schematic_fails(tmp_path):
    for block in area.BLOCKS[1:]:
        (tmp_path / f"{block}.sp").write_text(NETLIST.replace("top", block))
    with pytest.raises(OSError):
        area.footprints(tmp_path)


def test_table_gives_each_area_and_the_total():
    sizes = {block: (10.0 + index, 2.0) for index, block in enumerate(area.BLOCKS)}
    rules = {block: 4.0 for block in area.BLOCKS}
    text = area.table(sizes, rules)
    assert "| mac_core | 10.00 x 2.00 | 20 | 4 | 5.0 |" in text
    assert "| comparator | 14.00 x 2.00 | 28 | 4 | 7.0 |" in text
    assert f"| all blocks | | {2 * sum(10 + i for i in range(5)):,} | 20 | |" in text


def test_missing_layout_fails(tmp_path, capsys):
    assert area.main(["--gds", str(tmp_path), "--datasheet", str(tmp_path / "datasheet.md")]) == 1
    assert "area failed" in capsys.readouterr().err
