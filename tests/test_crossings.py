import pytest

from choral import crossings
from choral.phases import CLOCK, PRECHARGE, WAKE

PRECHARGE_END_US = (WAKE + PRECHARGE) * CLOCK * 1e6


def wake_runs(recoveries):
    return {corner: {"vrst_recover_us": value} for corner, value in recoveries.items()}


def test_vrst_margin_to_the_end_of_precharge():
    runs = wake_runs({corner: 5.0 for corner, *_ in crossings.CROSSINGS})
    runs["sf_cold"] = {"vrst_recover_us": 7.63}
    checks = {corner: rest for corner, *rest in crossings.vrst_checks(runs)}
    assert tuple(checks["sf_cold"]) == (7.63, pytest.approx(PRECHARGE_END_US - 7.63), True)
    assert checks["fs_hot"][1] == pytest.approx(PRECHARGE_END_US - 5.0)


def test_vrst_late_crossing_is_flagged():
    runs = wake_runs({corner: 5.0 for corner, *_ in crossings.CROSSINGS})
    runs["sf_hot"] = {"vrst_recover_us": PRECHARGE_END_US + 0.4}
    checks = {corner: rest for corner, *rest in crossings.vrst_checks(runs)}
    assert checks["sf_hot"][1] == pytest.approx(-0.4)
    assert checks["sf_hot"][2] is False
    text = "\n".join(crossings.vrst_lines(crossings.vrst_checks(runs)))
    assert "precharge ends at: sf_hot." in text


def test_vrst_crossing_without_a_figure_is_flagged():
    runs = wake_runs({corner: 5.0 for corner, *_ in crossings.CROSSINGS[1:]})
    runs[crossings.CROSSINGS[1][0]] = {"settle_us": 1.0}
    checks = crossings.vrst_checks(runs)
    missing = [corner for corner, recovery, _, met in checks if recovery is None and not met]
    assert missing == [crossings.CROSSINGS[0][0], crossings.CROSSINGS[1][0]]
    assert "no figure" in "\n".join(crossings.vrst_lines(checks))
