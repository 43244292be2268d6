"""The tolerance study's deck rewriting, operating-point reading and margins."""

import pytest

from choral import tolerance

DECK = """* bench
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17
v1 a 0 1
.tran 0.1u {t_end}
.control
run
wrdata out.dat v(a)
.endc
.end
"""


def test_tighten_divides_each_tolerance_by_ten():
    tight = tolerance.tighten("gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17")
    assert tight == "gmin=1e-15 reltol=1e-06 abstol=1e-16 vntol=1e-08 chgtol=1e-18"
    relative = tolerance.tighten("reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17",
                                 names=("reltol", "vntol", "chgtol"))
    assert "abstol=1e-15" in relative and "reltol=1e-06" in relative


def test_tighten_fails_on_a_missing_tolerance():
    with pytest.raises(ValueError):
        tolerance.tighten("gmin=1e-15 reltol=1e-5")


def test_allowed_move_is_a_tenth_of_the_margin_on_either_side():
    assert tolerance.allowed_move(97.0, {"min": 95}) == pytest.approx(0.2)
    assert tolerance.allowed_move(60.0, {"max": 100}) == pytest.approx(4.0)
    assert tolerance.allowed_move(94.0, {"min": 95}) == 0.0


def test_initial_conditions_keep_node_voltages_only():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "col = 1.5191645717e+00",
        "v(xcolumn.g) = 6.0e-01",
        "vdda#branch = -1.2e-05",
        "m.xbias.xm1.msky130_fd_pr__pfet_01v8#body = 1.8",
        "i(vj) = 3e-9",
    ])
    lines = tolerance.initial_conditions(log).splitlines()
    assert lines == [".ic v(col)=1.5191645717e+00", ".ic v(xcolumn.g)=6.0e-01"]


def test_initial_conditions_fail_without_a_node():
    with pytest.raises(tolerance.ToleranceError):
        tolerance.initial_conditions("Note: Simulation executed from .control section\n")


def test_op_deck_replaces_the_control_block():
    deck = tolerance.op_deck(DECK)
    assert "op\nprint all" in deck and "wrdata" not in deck and deck.rstrip().endswith(".end")
    with pytest.raises(tolerance.ToleranceError):
        tolerance.op_deck(DECK.replace(".control", "*"))


def test_uic_deck_starts_the_one_transient_from_the_file():
    deck = tolerance.uic_deck(DECK, "op.ic")
    assert ".include op.ic\n.tran 0.1u {t_end} uic\n" in deck
    with pytest.raises(tolerance.ToleranceError):
        tolerance.uic_deck(DECK.replace(".tran 0.1u {t_end}\n", ""), "op.ic")
    with pytest.raises(tolerance.ToleranceError):
        tolerance.uic_deck(DECK + ".tran 1u 2u\n", "op.ic")


def test_replace_once_refuses_absent_or_repeated_options():
    assert tolerance.replace_once("a x b", "x", "y", "deck") == "a y b"
    with pytest.raises(tolerance.ToleranceError):
        tolerance.replace_once("a b", "x", "y", "deck")
    with pytest.raises(tolerance.ToleranceError):
        tolerance.replace_once("x x", "x", "y", "deck")


def test_sigma_is_the_sample_deviation_in_any_order():
    assert tolerance.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    assert tolerance.sigma([3.0, 1.0, 2.0]) == tolerance.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(tolerance.ToleranceError):
        tolerance.sigma([1.0])
