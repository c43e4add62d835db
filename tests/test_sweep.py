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
