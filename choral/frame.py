"""Whole frames on transistors with the sequencer in the loop.

    python3 -m choral.frame bench
        the sign-off command bench: searches the trim code on the short column at 1.8 V, 27 C of
        the corner's process, then runs three frames of the full column (32 extracted tiles) at
        that code and at the corner's own supply and temperature, side by side. The sequencer
        (rtl/sequencer.sv, compiled by Icarus) runs in ngspice's d_cosim between bridges with real
        edges and drives the phase driver's inputs and PD. It prints the signal error, the held
        steps, the search's code and the sequencer's own timing as read off its outputs.

The frames are a 2 nA beam over 2 nA of memorized ambient, a 2 nA beam after a dark memorize (full
swing) and a 1 nA beam after a dark memorize. The beam shines while BEAM is high. OUT is read at
the start of integration and again while VALID is high.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .command import bench_main, print_figures
from .column import FRAMES, INT, RELTOL, SELECTED, SUPPLY, run_full_column, side_by_side
from .phases import CLOCK, CONNECT, HOLD, PRECHARGE, READ, SAMPLE, WAKE
from .post import FIRST_READ_DELAY, HELD_READ_DELAY
from .trim import TrimError, at_search_conditions, search_code
from .waveform import WaveformError, read

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
MEM_COUNT = 60
INT_COUNT = 40
BUSY_CYCLES = WAKE + PRECHARGE + MEM_COUNT + SAMPLE + CONNECT + INT_COUNT + HOLD + READ
IDLE_AMBIENT = 2e-9
BRIDGE_EDGE = 1e-9        # sequencer output edges, as a small standard cell into a few fF
DRIVE_OHMS = 1e3          # output resistance of that cell
RESET_RELEASE = 9.75e-6   # RST_N rises here; START is taken on the third rising edge after it
START_HIGH = (11.6e-6, 12.9e-6)
FRAME_END = 135e-6
SEQUENCER_OUTPUTS = ("pd", "ph_rst", "ph_sub", "ph_samp", "ph_selj", "ph_sel", "ph_sh", "beam", "busy", "valid")
OUT = "v(out)"
SAVED = [OUT, "v(beam)", "v(valid)", "v(busy)", "v(pd)", "v(ph_samp)", INT, SUPPLY]
LOGIC_HIGH = 0.5          # share of VDD at which a bridged output is read as switched


class FrameError(RuntimeError):
    """A frame that failed to simulate or could not be read."""


# DECKS

def count_bits(count):
    """The eight bits of a count, most significant first, as the bridge's input list takes them."""
    if not 0 <= count <= 255:
        raise ValueError(f"count {count} does not fit eight bits")
    return [(count >> bit) & 1 for bit in reversed(range(8))]


def deck_text(name, ambient, beam, code, header, netlist, vvp):
    bits = [(code >> bit) & 1 for bit in range(4)]
    levels = ["count_high" if bit else "0" for bit in count_bits(MEM_COUNT) + count_bits(INT_COUNT)]
    count_nodes = [f"mem{bit}" for bit in reversed(range(8))] + [f"int{bit}" for bit in reversed(range(8))]
    digital_out = " ".join(f"d_{output}" for output in SEQUENCER_OUTPUTS)
    driven = " ".join(f"{output}_drive" for output in SEQUENCER_OUTPUTS)
    lines = [
        f"CHORAL frame: the {name} frame on the full column, sequencer in the loop, code {code}",
        f".include {header}",
        "* reltol relaxed for the full column's operating point, as in the column bench",
        f".option reltol={RELTOL:g}",
        "* Sparse, not KLU: with KLU the dark frame at ss stopped 1.7 ns in, where the column leaves",
        "* d_cosim's operating point for power-down, with \"timestep too small\" on OUT",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'column.spice'}",
        f".include {ROOT / 'benches' / 'reference.inc'}",
        f".include {ROOT / 'benches' / 'idle_column.inc'}",
        f".include {ROOT / 'benches' / 'column_instance.inc'}",
        f".param idle_ambient={IDLE_AMBIENT:g}",
        "vdda vdda 0 {vdd}",
        "vphoto vphoto 0 {vdd}",
        "viref iref_pin iref 0",
        "",
        "* SEQUENCER",
        "* d_cosim starts its outputs at 0 in the operating point, which is not the idle row, so",
        "* RST_N holds the sequencer in reset for the first 10 us: the column spends them in",
        "* power-down before the frame's START.",
        "vcount_high count_high 0 {vdd}",
        "vclk clk 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)",
        f"vrst_n rst_n 0 pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + 5e-9:.9g} {{vdd}})",
        f"vstart start 0 pwl(0 0 {START_HIGH[0]:.9g} 0 {START_HIGH[0] + 5e-9:.9g} {{vdd}}"
        f" {START_HIGH[1]:.9g} {{vdd}} {START_HIGH[1] + 5e-9:.9g} 0)",
        f"ainputs [clk rst_n start {' '.join(levels)}]",
        f"+ [d_clk d_rst_n d_start {' '.join(count_nodes)}] to_logic",
        "* One threshold: a band between two would pass 0, X, 1 to Icarus, which counts two rising edges",
        ".model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n",
        f"asequencer [d_clk d_rst_n d_start {' '.join(count_nodes)}] [{digital_out}] sequencer",
        f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
        f"aoutputs [{digital_out}] [{driven}] to_level",
        f".model to_level dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
    ]
    lines += [f"r{output} {output}_drive {output} {DRIVE_OHMS:g}" for output in SEQUENCER_OUTPUTS]
    lines += [
        "* BUSY and VALID leave the slice",
        "cbusy busy 0 10f",
        "cvalid valid 0 10f",
        "cbeam beam 0 10f",
        "",
        "* TRIM CODE",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(bits)]
    lines += [
        "",
        "* LIGHT",
        "* The sheet beam shines while BEAM is high, at the beam's current for a full BEAM level.",
        "cload out 0 1p",
        f"cphoto{SELECTED} x{SELECTED} vdda 50f",
        f"iambient{SELECTED} vphoto x{SELECTED} {ambient:g}",
        f"gbeam{SELECTED} vphoto x{SELECTED} beam 0 {{{beam:g}/vdd}}",
        f".tran 0.1u {FRAME_END:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED),
        "run",
        "wrdata frame.dat " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_sequencer(folder):
    """Compile the RTL with Icarus into the run folder; returns the path of the compiled design."""
    vvp = Path(folder) / "sequencer.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(RTL)], capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.is_file():
        raise FrameError(f"iverilog failed on {RTL} (see {folder}/iverilog.log)")
    return vvp


def simulate(folder, name, ambient, beam, code, header, netlist, vvp):
    run_full_column(Path(folder) / name, deck_text(name, ambient, beam, code, header, netlist, vvp), FrameError)
    return read_frame(Path(folder) / name)


def read_frame(run_folder):
    try:
        return read(Path(run_folder) / "frame.dat", ["time"] + SAVED)
    except WaveformError as error:
        raise FrameError(str(error)) from None


# FIGURES

def windows(time, signal, threshold):
    """(rise, fall) instants of each stretch where a signal stands above threshold."""
    time, signal = np.asarray(time), np.asarray(signal)
    above = signal > threshold
    edges = np.nonzero(above[1:] != above[:-1])[0]

    def crossing(index):
        fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        return float(time[index] + fraction * (time[index + 1] - time[index]))

    instants = [crossing(index) for index in edges]
    if above[0]:
        instants.insert(0, float(time[0]))
    if above[-1]:
        instants.append(float(time[-1]))
    return list(zip(instants[0::2], instants[1::2]))


def one_window(table, signal, vdd):
    found = windows(table["time"], table[signal], LOGIC_HIGH * vdd)
    if len(found) != 1:
        raise measure.MeasureError(f"{signal} is high {len(found)} times in the frame, not once")
    return found[0]


def held_step(table, vdd):
    """OUT read while VALID is high, less OUT read at the start of integration (BEAM's rise)."""
    beam_on, _ = one_window(table, "v(beam)", vdd)
    valid_on, valid_off = one_window(table, "v(valid)", vdd)
    held_at = valid_on + HELD_READ_DELAY
    if not held_at < valid_off:
        raise measure.MeasureError(f"the held read at {held_at:g} s falls after VALID at {valid_off:g} s")
    first = measure.value_at(table["time"], table[OUT], beam_on + FIRST_READ_DELAY)
    return measure.value_at(table["time"], table[OUT], held_at) - first


def timing(table, vdd):
    """The sequencer's phases as its outputs show them, in clock cycles; a frame off the table fails."""
    beam_on, beam_off = one_window(table, "v(beam)", vdd)
    valid_on, valid_off = one_window(table, "v(valid)", vdd)
    busy_on, busy_off = one_window(table, "v(busy)", vdd)
    memorize_on, memorize_off = windows(table["time"], table["v(ph_samp)"], LOGIC_HIGH * vdd)[0]
    cycles = {
        "integrate_cycles": (beam_off - beam_on) / CLOCK,
        "read_cycles": (valid_off - valid_on) / CLOCK,
        "busy_cycles": (busy_off - busy_on) / CLOCK,
        "samp_cycles": (memorize_off - memorize_on) / CLOCK,
    }
    expected = {"integrate_cycles": INT_COUNT, "read_cycles": READ, "busy_cycles": BUSY_CYCLES,
                "samp_cycles": PRECHARGE + MEM_COUNT}
    for name, value in cycles.items():
        if abs(value - expected[name]) > 0.1:
            raise measure.MeasureError(f"{name} is {value:.3f} in the simulated frame, not {expected[name]}")
    if abs(valid_off - busy_off) > 0.1 * CLOCK:
        raise measure.MeasureError(f"VALID falls at {valid_off:g} s and BUSY at {busy_off:g} s")
    return cycles


def figures(tables, vdd):
    """Figures of the three frames, given as {name: table} for ambient, dark and half."""
    missing = [name for name, *_ in FRAMES if name not in tables]
    if missing:
        raise measure.MeasureError(f"no table for the frames {missing}")
    steps = {name: held_step(tables[name], vdd) for name, *_ in FRAMES}
    results = {
        "signal_error_pct": measure.signal_error_pct(steps["ambient"], steps["dark"], steps["half"]),
        "step_ambient_mv": steps["ambient"] * 1e3,
        "step_dark_mv": steps["dark"] * 1e3,
        "step_half_mv": steps["half"] * 1e3,
    }
    results.update(timing(tables["dark"], vdd))
    return results


# COMMANDS

def bench(_options):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and vdd):
        print("frame bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set",
              file=sys.stderr)
        return 2
    try:
        vvp = compile_sequencer(folder)
        search_header = Path(folder) / "search_header.spice"
        search_header.write_text(at_search_conditions(Path(header).read_text()))
        code, _, _ = search_code(folder, "search", search_header, netlist)
        tables = side_by_side(simulate, folder, code, header, netlist, vvp)
        results = figures(tables, float(vdd))
    except (FrameError, TrimError, measure.MeasureError) as error:
        print(f"frame bench: {error}", file=sys.stderr)
        return 1
    print_figures({"code": code} | results)
    return 0


def main(argv=None):
    return bench_main(__doc__, bench, argv)


if __name__ == "__main__":
    sys.exit(main())
