"""The frame sequencer in ngspice's d_cosim, as the frame and sleep-read benches run it.

The sequencer (rtl/sequencer.sv) runs in Icarus inside benches/sequencer_clocked.sv, which also
makes the 1 MHz clock, so clock edges stay on the digital side. Its inputs come from PWL sources
through adc_bridges and its outputs reach the column through dac_bridges with real edges and a
source resistance.

d_cosim cannot step Icarus back. Where an output changes inside an analog step that ngspice
then shortens, Icarus reports a time reversal and the output reaches the column early. The
sequencer is therefore first run alone on the same stimulus, and each instant at which its
outputs change becomes an analog breakpoint, so an analog step always ends on the edge.
"""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .phases import CLOCK, SOURCE_OHMS
from .trim import SPICEINIT as PLAIN_SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
WRAPPER = ROOT / "benches" / "sequencer_clocked.sv"
TOP = "sequencer_clocked"

CONTROLS = ("rst_n", "start", "sleep", "read")        # scalar inputs, in port order
OUTPUTS = ("pd", "ph_rst", "ph_sub", "ph_samp", "ph_selj", "ph_sel", "ph_sh", "beam", "busy", "valid", "held")
INVERTED = ("pd", "ph_rst", "ph_sub")                 # high in the idle row
FIRST_RISE = 0.5 * CLOCK                              # the wrapper's clock
INPUT_EDGE = 5e-9
INPUT_DELAY = 1e-9        # adc_bridge delay
BRIDGE_EDGE = 1e-9        # sequencer output edges, as a small standard cell into a few fF
STOP_MARGIN = 0.2e-6      # simulated after the last output change

# ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device, for code models that
# integrate. The bridges and d_cosim integrate nothing, and at trtol 1 a frame took 1.6 times
# the time points for the same held steps (2 uV apart in 262 mV on the short column at tt), so
# these decks keep the truncation tolerance of every other bench.
SPICEINIT = PLAIN_SPICEINIT + "set xtrtol=7\n"

# d_cosim and the Icarus shim report their own timing faults on the log
TIMING_FAULTS = ("time reversal", "impossible delay", "event is in the past", "behind vtime",
                 "requested output in the past", "mismatched xspice/co-simulator")
CHANGE = re.compile(r"^change (\d+) ([01xz]+)$")


class CosimError(RuntimeError):
    """A sequencer that failed to build or run, or a run whose digital timing cannot be trusted."""


@dataclass(frozen=True)
class Stimulus:
    """Counts held for the run, and the instants at which each control input changes level."""

    mem_count: int = 60
    int_count: int = 40
    changes: tuple = field(default_factory=tuple)     # (instant, input, level), from all low

    def __post_init__(self):
        for count in (self.mem_count, self.int_count):
            if not 0 <= count <= 255:
                raise ValueError(f"count {count} does not fit eight bits")
        for instant, name, level in self.changes:
            if name not in CONTROLS or level not in (0, 1) or instant <= 0:
                raise ValueError(f"bad change {(instant, name, level)}")

    def steps(self, name):
        """(instant, level) of one input, from level 0 at time zero."""
        return sorted((instant, level) for instant, changed, level in self.changes if changed == name)


def count_bits(count):
    """The eight bits of a count, most significant first, as the port vector takes them."""
    if not 0 <= count <= 255:
        raise ValueError(f"count {count} does not fit eight bits")
    return [(count >> bit) & 1 for bit in reversed(range(8))]


# BUILD

def compile_sequencer(folder):
    """Compile the wrapper and the RTL into the run folder; returns the compiled design."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "sequencer.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(vvp), str(WRAPPER), str(RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.is_file():
        raise CosimError(f"iverilog failed on the sequencer (see {folder / 'iverilog.log'})")
    return vvp


# SCHEDULE

def input_instant(instant):
    """When a PWL edge that starts at instant reaches Icarus: half its edge, then the bridge."""
    return instant + INPUT_EDGE / 2 + INPUT_DELAY


def schedule_text(stimulus, stop):
    """A Verilog bench that drives the wrapper as the deck does and prints every output change."""
    lines = [
        "`timescale 1ns / 1ps",
        "module schedule_bench;",
        "    logic rst_n;",
        "    logic start = 1'b0, sleep = 1'b0, read = 1'b0;",
        f"    logic [7:0] mem_count = 8'd{stimulus.mem_count};",
        f"    logic [7:0] int_count = 8'd{stimulus.int_count};",
        "    wire logic pd_n, ph_rst_n, ph_sub_n, ph_samp, ph_selj, ph_sel, ph_sh, beam, busy, valid, held;",
        f"    wire logic [{len(OUTPUTS) - 1}:0] outputs = {{~pd_n, ~ph_rst_n, ~ph_sub_n, ph_samp, ph_selj, ph_sel,"
        " ph_sh, beam, busy, valid, held};",
        f"    {TOP} dut (.*);",
        "    always @(outputs) $display(\"change %0d %b\", $rtoi($realtime * 1000.0 + 0.5), outputs);",
        "    // the fall from X at time zero resets the sequencer, as the shim's first input does",
        "    initial rst_n <= 1'b0;",
        "    initial begin",
    ]
    events = sorted((input_instant(instant), name, level) for instant, name, level in stimulus.changes)
    for instant, name, level in events:
        lines.append(f"        #({instant * 1e9:.3f} - $realtime) {name} = 1'b{level};")
    lines.append(f"        #({stop * 1e9:.3f} - $realtime) $finish;")
    lines += ["    end", "endmodule"]
    return "\n".join(lines) + "\n"


def parse_changes(text):
    """(instant, {output: level}) of every printed change; an unknown level or a stray line fails."""
    changes = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("VCD", "schedule_bench.sv")) or "$finish" in line:
            continue
        match = CHANGE.match(line)
        if not match:
            raise CosimError(f"unparsed line from the sequencer's schedule: {line!r}")
        bits = match.group(2)
        if len(bits) != len(OUTPUTS):
            raise CosimError(f"{len(bits)} outputs in {line!r}, not {len(OUTPUTS)}")
        instant = int(match.group(1)) * 1e-12
        if changes and changes[-1][0] == instant:
            changes.pop()                     # a later change at the same instant settles it
        changes.append((instant, bits))
    if not changes:
        raise CosimError("the sequencer printed no output level")
    if any(later[0] < earlier[0] for earlier, later in zip(changes, changes[1:])):
        raise CosimError("the sequencer's changes go back in time")
    unknown = [(instant, bits) for instant, bits in changes if set(bits) - {"0", "1"}]
    if unknown:
        raise CosimError(f"unknown output level {unknown[0][1]} at {unknown[0][0]:g} s")
    return [(instant, {name: int(bit) for name, bit in zip(OUTPUTS, bits)}) for instant, bits in changes]


def schedule(folder, stimulus, stop):
    """Run the sequencer alone on the stimulus up to stop; returns its output changes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "schedule_bench.sv"
    bench.write_text(schedule_text(stimulus, stop))
    image = folder / "schedule.vvp"
    command = ["iverilog", "-g2012", "-s", "schedule_bench", "-o", str(image), str(bench), str(WRAPPER), str(RTL)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        (folder / "schedule.log").write_text(built.stdout + built.stderr)
        raise CosimError(f"iverilog failed on the schedule bench (see {folder / 'schedule.log'})")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "schedule.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise CosimError(f"vvp failed on the schedule bench (see {folder / 'schedule.log'})")
    return parse_changes(ran.stdout)


def edges(changes):
    """Instants after time zero at which some output changes level."""
    found, previous = [], None
    for instant, levels in changes:
        if previous is not None and levels != previous and instant > 0:
            found.append(instant)
        previous = levels
    return found


# DECK

def pwl_text(steps, high="vdd"):
    points = ["0 0"]
    level = 0
    for instant, new in steps:
        if new == level:
            continue
        points.append(f"{instant:.9g} {{{high}}}" if level else f"{instant:.9g} 0")
        points.append(f"{instant + INPUT_EDGE:.9g} {{{high}}}" if new else f"{instant + INPUT_EDGE:.9g} 0")
        level = new
    return " ".join(points)


def deck_lines(stimulus, vvp, breakpoints):
    """The sequencer's part of a deck: its inputs, d_cosim, and its outputs on analog nodes."""
    counts = ["count_high" if bit else "0" for bit in count_bits(stimulus.mem_count) + count_bits(stimulus.int_count)]
    count_nodes = [f"mem{bit}" for bit in reversed(range(8))] + [f"int{bit}" for bit in reversed(range(8))]
    digital_in = " ".join([f"d_{name}" for name in CONTROLS] + count_nodes)
    plain = [name for name in OUTPUTS if name not in INVERTED]
    lines = ["* SEQUENCER", "vcount_high count_high 0 {vdd}"]
    lines += [f"v{name} {name} 0 pwl({pwl_text(stimulus.steps(name))})" for name in CONTROLS]
    lines += [
        f"ainputs [{' '.join(CONTROLS)} {' '.join(counts)}] [{digital_in}] to_logic",
        "* One threshold: a band between two would pass 0, X, 1 to Icarus, which counts two edges",
        f".model to_logic adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay={INPUT_DELAY:g}"
        f" fall_delay={INPUT_DELAY:g}",
        f"asequencer [{digital_in}] [{' '.join(f'd_{name}' for name in OUTPUTS)}] sequencer",
        f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
        f"ainverted [{' '.join(f'd_{name}' for name in INVERTED)}] [{' '.join(f'{name}_drive' for name in INVERTED)}]"
        " to_level_inverted",
        f"aplain [{' '.join(f'd_{name}' for name in plain)}] [{' '.join(f'{name}_drive' for name in plain)}] to_level",
        f".model to_level dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        f".model to_level_inverted dac_bridge out_low={{vdd}} out_high=0 t_rise={BRIDGE_EDGE:g}"
        f" t_fall={BRIDGE_EDGE:g}",
    ]
    lines += [f"r{name} {name}_drive {name} {SOURCE_OHMS:g}" for name in OUTPUTS]
    lines += ["* BUSY, VALID, HELD and BEAM leave the slice"] + [f"c{name} {name} 0 10f" for name in
                                                                   ("busy", "valid", "held", "beam")]
    if breakpoints:
        lines += ["* an analog breakpoint at each of the sequencer's edges, from its own run",
                  "vedges edges 0 pwl(0 0 " + " ".join(f"{instant:.12g} 0" for instant in breakpoints) + ")",
                  "redges edges 0 1"]
    return lines


def check_log(text):
    """Raise where d_cosim or the Icarus shim report a timing fault."""
    lowered = text.lower()
    for fault in TIMING_FAULTS:
        if fault in lowered:
            line = next(line for line in text.splitlines() if fault in line.lower())
            raise CosimError(f"d_cosim timing fault: {line.strip()}")
