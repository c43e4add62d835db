import pytest

from luzsum import sweep

FLAT = ".subckt mac_row in w wcharge=1.1 wtransfer=0.84\n.ends\n.subckt mac_core in0 sum vss wcharge=1.1 wtransfer=0.84\nxrow0 in0 sum mac_row wcharge={wcharge}\n.ends\n"
SPLIT = ".subckt mac_core in0 sum vss\n+ wcharge=1.1 wtransfer=0.84\nxrow0 in0 sum mac_row wcharge={wcharge}\n.ends\n"


@pytest.mark.parametrize("text", [FLAT, SPLIT])
def test_sized_changes_only_the_defaults_of_mac_core(text):
    changed = sweep.sized(text, {"wcharge": 2.2, "wtransfer": 1.68})
    assert "wcharge=2.2 wtransfer=1.68" in changed
    assert changed.count("wcharge=1.1") == text.count("wcharge=1.1") - 1
    assert "wcharge={wcharge}" in changed


def test_sized_fails_without_the_default():
    with pytest.raises(ValueError):
        sweep.sized(".subckt mac_core in0 sum vss\n.ends\n", {"wcharge": 2.2})


def test_corners_other_than_typical_sweep_the_neighbours_only():
    assert [point["wcharge"] for point in sweep.settings("ss_cold")] == [0.42, 0.84, 1.1]
    assert all(point["wtransfer"] == 0.84 for point in sweep.settings("ff_hot"))
    assert len(sweep.settings("tt")) == 9


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2fF", 2e-15), ("0.25p", 2.5e-13), ("3e-15", 3e-15), ("40a", 4e-17)])
def test_farads_reads_spice_values(text, farads):
    assert sweep.farads(text) == pytest.approx(farads)


def test_node_farads_adds_every_capacitor_on_the_node():
    extracted = "C0 sum vss 2.5f\nC1 xrow0_x sum 0.04f\nC2 vss sum 1.5f\nC3 xrow1_x vss 3f\nR0 sum a 10\n"
    assert sweep.node_farads(extracted, "sum") == pytest.approx(4.04e-15)
    assert sweep.node_farads(extracted, "xrow0_x") == pytest.approx(0.04e-15)


@pytest.mark.parametrize("extracted", ["C3 xrow1_x vss 3f\n", "C0 sum vss two\n"])
def test_node_farads_fails_without_a_readable_capacitor(extracted):
    with pytest.raises(ValueError):
        sweep.node_farads(extracted, "sum")


def test_loaded_adds_one_load_to_each_cell():
    text = ".subckt mac_core sum vss\nxrow0 x sum mac_row\n.ends mac_core\n.subckt mac_row x sum vss\n.ends mac_row\n"
    changed = sweep.loaded(text, 4.2e-15, 81e-15)
    assert "cxload x vss 4.2000e-15\n.ends mac_row" in changed
    assert "cpload sum vss 8.1000e-14\n.ends mac_core" in changed
    with pytest.raises(ValueError):
        sweep.loaded(".subckt mac_core sum vss\n.ends mac_core\n", 1e-15, 1e-15)


def test_effective_loads_are_the_probed_differences():
    extracted = "mac_error_pct = 0.2\ncp_ff = 740.3\ncx_ff = 37.02\n"
    schematic = "cp_ff = 180.0\ncx_ff = 5.18\ncap_ratio = 34.7\n"
    row, summing = sweep.effective_loads(extracted, schematic)
    assert row == pytest.approx(31.84e-15) and summing == pytest.approx(560.3e-15)


@pytest.mark.parametrize("extracted, schematic", [("cp_ff = 740.3\n", "cp_ff = 180\ncx_ff = 5\n"),
                                                  ("cp_ff = 100\ncx_ff = 37\n", "cp_ff = 180\ncx_ff = 5\n")])
def test_effective_loads_fail_on_a_missing_or_negative_load(extracted, schematic):
    with pytest.raises(ValueError):
        sweep.effective_loads(extracted, schematic)
