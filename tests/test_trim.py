import pytest

from choral import trim


def linear_residual(zero, step):
    """A residual that falls by step a code and crosses zero at code zero (fractional)."""
    return lambda code: step * (zero - code)


@pytest.mark.parametrize("zero, expected", [(7.2, 7), (7.8, 8), (0.3, 0), (14.6, 15), (-3.0, 0), (20.0, 15),
                                            (5.5001, 6), (5.4999, 5)])
def test_search_finds_the_code_nearest_zero(zero, expected):
    calls = []

    def evaluate(code):
        calls.append(code)
        return linear_residual(zero, 35e-12)(code)

    code, neighbour, residuals = trim.search(evaluate)
    assert code == expected
    assert abs(code - neighbour) == 1
    assert len(calls) == len(set(calls)) <= 6


def test_search_follows_the_sign():
    # a residual that rises with the code would walk the wrong way: the search must not invert it
    code, _, _ = trim.search(lambda code: -1.0 if code > 9 else 1.0)
    assert code in (9, 10)


def test_code_margin():
    assert [trim.code_margin(code) for code in (0, 1, 7, 14, 15)] == [0, 1, 7, 1, 0]


def test_photocurrent_pwl_has_ambient_and_beam():
    frame = trim.Frame()
    text = trim.photocurrent_pwl([(2e-9, 0.0), (0.0, 2e-9)], frame)
    values = [float(value) for value in text.split()]
    times, currents = values[0::2], values[1::2]
    assert times == sorted(times)
    assert currents[0] == pytest.approx(2e-9)
    assert max(currents) == pytest.approx(2e-9)
    assert currents[-1] == pytest.approx(0.0)
    beam_on = times[currents.index(max(currents[2:]), 2)]
    assert beam_on == pytest.approx(frame.length + frame.integrate_start + trim.EDGE)


def test_failed_log_is_caught():
    assert trim.failed("Error: no such vector v(out)\n")
    assert trim.failed("run simulation(s) aborted\n")
    assert not trim.failed("Warning: Eta0 is negative.\n    lintnoi <<NAN, error = 7>>\n")


def test_tolerances_are_tightened_tenfold():
    from choral.tolerance import tighten
    line = "gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17"
    assert tighten(line) == "gmin=1e-15 reltol=1e-06 abstol=1e-16 vntol=1e-08 chgtol=1e-18"
    with pytest.raises(ValueError):
        tighten("gmin=1e-15 reltol=1e-5")
