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


def test_estimates_scale_every_block_by_the_drawn_core(tmp_path):
    for block in area.BLOCKS:
        (tmp_path / f"{block}.sp").write_text(NETLIST.replace("top", block))
    rows, scale = area.estimates(tmp_path, 1000.0)
    assert rows[0][2] == pytest.approx(1000.0)
    assert all(estimate == pytest.approx(rule * scale) for _, rule, estimate in rows)
