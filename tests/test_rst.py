"""Tests of the reStructuredText pieces that every report is built from."""

from gestep import rst
from gestep.char import leakage, shifters, sizing, standby


def test_list_table():
    assert rst.list_table(["edge", "stages"], [["A rise", "MOUT fall, X rise"]]) == [
        ".. list-table::", "   :header-rows: 1", "", "   * - edge", "     - stages", "   * - A rise",
        "     - MOUT fall, X rise"]
    assert rst.list_table(["only"], []) == [".. list-table::", "   :header-rows: 1", "", "   * - only"]


def test_heading_underline_matches_the_title():
    assert rst.heading("``typ_3p30V_25C``", "~") == ["``typ_3p30V_25C``", "~" * 17, ""]


def test_paragraph_wraps_at_100_and_keeps_long_words():
    text = "The stage net is held. " * 6 + "a-hyphenated-word-that-stays-whole " + "x" * 120
    assert rst.paragraph(text) == [
        "The stage net is held. The stage net is held. The stage net is held. The stage net is held. The",
        "stage net is held. The stage net is held. a-hyphenated-word-that-stays-whole",
        "x" * 120,
        ""]


def test_bullet_indents_its_continuation():
    assert rst.bullet("MOUT rise after A fall: " + "the estimate is 0.78 of the ngspice delay. " * 4) == [
        "* MOUT rise after A fall: the estimate is 0.78 of the ngspice delay. the estimate is 0.78 of the",
        "  ngspice delay. the estimate is 0.78 of the ngspice delay. the estimate is 0.78 of the ngspice",
        "  delay."]
    assert rst.bullet("short") == ["* short"]


def test_reports_take_the_pieces_from_here():
    for name in ("list_table", "heading", "paragraph", "bullet"):
        assert not hasattr(sizing, name), name
    assert sizing.rst is rst and shifters.rst is rst and standby.rst is rst and leakage.rst is rst
