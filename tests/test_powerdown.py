import pytest

from choral import powerdown


def test_the_deck_gets_the_header_and_cells_after_its_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("CHORAL powerdown: a title\n.include $ROOT/spice/column.spice\n.tran 0.1u 60u\n.end\n")
    text = powerdown.deck_text("header.spice", "cells.spice", deck)
    lines = text.splitlines()
    assert lines[:3] == ["CHORAL powerdown: a title", ".include header.spice", ".include cells.spice"]
    assert f".include {powerdown.ROOT}/spice/column.spice" in lines and "$ROOT" not in text


def test_a_deck_without_a_title_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include x.spice\n.end\n")
    with pytest.raises(powerdown.PowerdownError):
        powerdown.deck_text("header.spice", "cells.spice", deck)


def test_the_committed_deck_converts():
    text = powerdown.deck_text("header.spice", "cells.spice")
    assert "$ROOT" not in text and ".tran" in text
