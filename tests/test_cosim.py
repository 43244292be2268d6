import pytest

from choral import cosim

FRAME = cosim.Stimulus(60, 40, ((0.75e-6, "rst_n", 1), (2.6e-6, "start", 1), (3.9e-6, "start", 0)))


def test_the_sequencer_alone_gives_the_frame_table(tmp_path):
    changes = cosim.schedule(tmp_path, FRAME, 130e-6)
    instants = [round(instant * 1e6, 6) for instant in cosim.edges(changes)]
    # START taken at 3.5 us: wake 6, precharge 2, memorize 60, sample, connect, integrate 40,
    # hold 3 with SH in its first cycle, read 8, then the idle row
    assert instants == [3.5, 9.5, 11.5, 71.5, 72.5, 73.5, 113.5, 114.5, 116.5, 124.5]
    levels = {round(instant * 1e6, 6): outputs for instant, outputs in changes}
    assert levels[0.0] == {"pd": 1, "ph_rst": 1, "ph_sub": 1, "ph_samp": 0, "ph_selj": 0, "ph_sel": 0,
                           "ph_sh": 0, "beam": 0, "busy": 0, "valid": 0, "held": 0}
    assert levels[73.5]["beam"] == 1 and levels[113.5]["beam"] == 0
    assert levels[116.5]["valid"] == 1 and levels[124.5]["busy"] == 0


def test_a_sleep_frame_holds_until_read(tmp_path):
    stimulus = cosim.Stimulus(1, 1, ((0.75e-6, "rst_n", 1), (2.6e-6, "start", 1), (2.6e-6, "sleep", 1),
                                     (3.9e-6, "start", 0), (3.9e-6, "sleep", 0), (40e-6, "read", 1),
                                     (45e-6, "read", 0)))
    changes = {round(instant * 1e6, 6): levels for instant, levels in cosim.schedule(tmp_path, stimulus, 60e-6)}
    # a 1-cycle memorize and integrate: the frame is wake 6 + 2 + 1 + 1 + 1 + 1 + hold 3 from 3.5 us
    assert changes[18.5]["held"] == 1 and changes[18.5]["pd"] == 1 and changes[18.5]["busy"] == 0
    # READ taken on the first rising edge after it rises, 40.5 us: two cycles of wake, then VALID
    assert changes[40.5]["held"] == 0 and changes[40.5]["busy"] == 1 and changes[40.5]["pd"] == 0
    assert changes[42.5]["valid"] == 1 and changes[50.5]["busy"] == 0


def test_parse_changes_keeps_the_last_level_of_an_instant_and_fails_on_unknowns():
    text = "change 0 xxxxxxxxxxx\nchange 0 11100000000\nchange 3500000 01100000100\n"
    changes = cosim.parse_changes(text)
    assert [instant for instant, _ in changes] == [0.0, 3.5e-6]
    assert cosim.edges(changes) == [3.5e-6]
    with pytest.raises(cosim.CosimError, match="unknown"):
        cosim.parse_changes("change 0 11100000000\nchange 500000 1110000000x\n")
    with pytest.raises(cosim.CosimError, match="unparsed"):
        cosim.parse_changes("change 0 11100000000\nsomething else\n")
    with pytest.raises(cosim.CosimError, match="outputs"):
        cosim.parse_changes("change 0 111\n")
    with pytest.raises(cosim.CosimError, match="back in time"):
        cosim.parse_changes("change 5 11100000000\nchange 4 11100000001\n")
    with pytest.raises(cosim.CosimError, match="no output"):
        cosim.parse_changes("")


def test_edges_skip_unchanged_levels():
    same = {name: 0 for name in cosim.OUTPUTS}
    changed = dict(same, busy=1)
    assert cosim.edges([(0.0, same), (1e-6, same), (2e-6, changed), (3e-6, changed)]) == [2e-6]


def test_inputs_reach_icarus_after_half_an_edge_and_the_bridge():
    assert cosim.input_instant(1e-6) == pytest.approx(1e-6 + 2.5e-9 + 1e-9)


def test_pwl_of_an_input_rises_and_falls_with_real_edges():
    assert cosim.pwl_text([(1e-6, 1), (2e-6, 0)]) == "0 0 1e-06 0 1.005e-06 {vdd} 2e-06 {vdd} 2.005e-06 0"
    assert cosim.pwl_text([]) == "0 0"


def test_the_deck_lines_take_the_counts_in_port_order():
    lines = cosim.deck_lines(cosim.Stimulus(60, 1), "sequencer.vvp", [3.5e-6])
    inputs = next(line for line in lines if line.startswith("ainputs"))
    levels = inputs.split("[")[1].split("]")[0].split()
    assert levels[:4] == list(cosim.CONTROLS)
    expected = ["count_high" if bit else "0" for bit in cosim.count_bits(60) + cosim.count_bits(1)]
    assert levels[4:] == expected
    assert cosim.count_bits(60) == [0, 0, 1, 1, 1, 1, 0, 0]
    inverted = next(line for line in lines if line.startswith("ainverted"))
    assert "d_pd d_ph_rst d_ph_sub]" in inverted and "to_level_inverted" in inverted
    assert any(line.startswith("vedges edges 0 pwl(0 0 3.5e-06 0)") for line in lines)
    with pytest.raises(ValueError):
        cosim.count_bits(256)


def test_a_stimulus_out_of_range_fails():
    with pytest.raises(ValueError):
        cosim.Stimulus(256, 1)
    with pytest.raises(ValueError):
        cosim.Stimulus(1, 1, ((1e-6, "clk", 1),))
    with pytest.raises(ValueError):
        cosim.Stimulus(1, 1, ((1e-6, "start", 2),))


@pytest.mark.parametrize("message", ["Error: time reversal (1.25e-05->1.24e-05) in Icarus Shim VPI!",
                                     "WARNING: output scheduled with impossible delay (-1e-10) at 1e-06/2e-06."])
def test_a_timing_fault_on_the_log_fails(message):
    with pytest.raises(cosim.CosimError, match="timing fault"):
        cosim.check_log("Circuit: frame\n" + message + "\nDone\n")
    cosim.check_log("Circuit: frame\nDone\n")
