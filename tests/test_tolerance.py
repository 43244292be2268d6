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


def write_search(folder, slope, log="No. of Data Rows : 401\n"):
    """A search folder whose OUT ramps at slope (V/s) over the whole frame, with its tight log."""
    from choral.trim import SEARCH_FRAMES
    from choral.phases import starts
    folder.mkdir(parents=True)
    (folder / "tight.log").write_text(log)
    end = starts([lit.frame for lit in SEARCH_FRAMES])[1]
    rows = [f"{end * k / 400:.9e} {slope * end * k / 400:.9e}" for k in range(401)]
    (folder / "trim.dat").write_text("time v(out)\n" + "\n".join(rows) + "\n")


def test_search_moves_scale_slopes_by_the_step(tmp_path):
    source, out = tmp_path / "source", tmp_path / "out"
    for code, slope in ((4, -10.0), (3, 100.0), (8, -500.0)):
        write_search(source / f"search_{code:02d}", slope)
    (source / "command.log").write_text("code = 4\nneighbour = 3\nstep_pa = 33\n")
    (source / "search_header.spice").write_text("* the search's header, not a run\n")
    write_search(out / "search_04", -12.0)
    write_search(out / "search_03", 100.0)
    final, moves = tolerance.search_moves(source, out)
    assert final == 4
    by_code = {code: (value, tight) for code, value, tight in moves}
    assert sorted(by_code) == [3, 4]
    assert by_code[4][0] == pytest.approx(-3.0, rel=1e-6)     # 33 pA over 110 V/s
    assert by_code[4][1] == pytest.approx(-3.6, rel=1e-6)
    assert by_code[3][0] == pytest.approx(30.0, rel=1e-6)


def test_search_moves_mark_a_failed_tight_run(tmp_path):
    source, out = tmp_path / "source", tmp_path / "out"
    for code, slope in ((4, -10.0), (3, 100.0)):
        write_search(source / f"search_{code:02d}", slope)
    (source / "command.log").write_text("code = 4\nneighbour = 3\nstep_pa = 33\n")
    write_search(out / "search_03", 100.0, log="doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n")
    _, moves = tolerance.search_moves(source, out)
    assert moves == [(3, pytest.approx(30.0), None)]
    line = tolerance.search_lines("tight", 4, moves, {"name": "trim_residual", "max": 2})[0]
    assert "did not run" in line and line.endswith("- no")


def test_search_moves_fail_without_the_final_pair(tmp_path):
    source = tmp_path / "source"
    write_search(source / "search_04", -10.0)
    (source / "command.log").write_text("code = 4\nneighbour = 3\nstep_pa = 33\n")
    with pytest.raises(tolerance.ToleranceError):
        tolerance.search_moves(source, tmp_path / "out")


def test_search_lines_judge_the_final_code_and_the_signs():
    spec = {"name": "trim_residual", "max": 2}
    lines = tolerance.search_lines("tight", 4, [(4, -3.0, -3.6), (3, 30.0, -1.0), (8, -90.0, -91.0)], spec)
    final, flipped, kept = lines
    assert final.endswith("- yes") and "3.7" in final          # a tenth of (40 - 3) pA
    assert flipped.endswith("- no") and "same sign" in flipped
    assert kept.endswith("- yes")
    too_far = tolerance.search_lines("tight", 4, [(4, -3.0, 1.0)], spec)[0]
    assert too_far.endswith("- no")
