import pytest

from luzsum import markers


def test_block_between_markers_is_replaced_and_the_rest_kept():
    text = "head\n<!-- a -->\nold\nolder\n<!-- b -->\ntail\n"
    assert markers.replace_block(text, "<!-- a -->", "<!-- b -->", "new") == "head\n<!-- a -->\nnew\n<!-- b -->\ntail\n"


@pytest.mark.parametrize("text", ["no markers\n", "<!-- a -->\nonly the first\n", "only the last\n<!-- b -->\n"])
def test_missing_marker_fails(text):
    with pytest.raises(ValueError):
        markers.replace_block(text, "<!-- a -->", "<!-- b -->", "new")
