"""Block decks that give the error model its parameters, the model's sign-off bench and its records."""

import csv
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import measure, model, trim
from .model import (AMBIENT, SETTLED, Parameters, frames_needed, noise_budget, residual, search_model,
                    step, terms)
from .phases import Frame, sources_text
from .post import SLOPE_GUARD, operating_point_fell_back, printed_figures
from .waveform import WaveformError, read

ROOT = Path(__file__).resolve().parent.parent
FRAME = Frame()
GATE = "v(xcolumn.xtile0.xpixel_10_g)"
DRAIN = "v(xcolumn.xtile0.xpixel_10_md)"
SUMMING = "v(x1)"
J_PROBE = "i(vj)"
ADMITTANCE_BAND = (10, 1e5)  # gm from the lowest point, the gate capacitance from the highest
NOISE_BAND = (1e3, 1e10)
TILE_LINE = "xtile0 VDDA VSSA VRST VBC VCN COL IB COLN VDDA X0 "


class BenchError(RuntimeError):
    """A block deck that failed or could not be read."""


# CIRCUIT

def column_text(dummy_line="DUMF"):
    """The short column with probes on the selected pixel's J line and on its VCN.

    The tile's J and VCN pins are brought out as ports, so that a deck can put a source in
    series with each. The full-swing dummy's line can be tied to VSSA to leave the switch alone.
    """
    text = (ROOT / "spice" / "column_short.spice").read_text()
    if text.count(TILE_LINE) != 1 or text.count(".subckt column_short ") != 1:
        raise BenchError("spice/column_short.spice no longer has the one tile line this bench probes")
    text = text.replace(TILE_LINE, "xtile0 VDDA VSSA VRST VBC VCN_TILE COL IB_PIXEL COLN VDDA X0 ")
    text = text.replace(".subckt column_short ", ".subckt model_column IB IB_PIXEL VCN VCN_TILE ")
    text = text.replace(".ends column_short", ".ends model_column")
    selected = " X1 RST SUB_N SAMP DUMF DUM0 "
    if text.count(selected) != 1:
        raise BenchError("spice/column_short.spice no longer has the selected pixel's row lines")
    return text.replace(selected, f" X1 RST SUB_N SAMP {dummy_line} DUM0 ")


def common_lines(title, header, netlist, code, dummy_line="DUMF"):
    """Sources, the probed column and the selected pixel's photodiode; the deck adds its own photocurrent."""
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        ".include column.spice",
        f".include {ROOT / 'benches' / 'reference.inc'}",
        f".include {ROOT / 'benches' / 'idle_short.inc'}",
        f".param idle_ambient={trim.IDLE_AMBIENT:g}",
        "vdda vdda 0 {vdd}",
        "vphoto vphoto 0 {vdd}",
    ]
    lines += trim.bit_sources(code)
    lines += [
        "xcolumn ib ib_pixel vcn vcn_tile vdda 0 iref pd ph_rst ph_sub ph_samp ph_selj ph_sel ph_sh",
        "+ trim0 trim1 trim2 trim3 out x0 x1 xn0 xn1 vrst model_column",
        "vj ib ib_pixel 0",
        "vcn_probe vcn_tile vcn dc 0 ac 0",
        "cload out 0 1p",
        "cphoto1 x1 vdda 50f",
    ]
    return lines


@dataclass(frozen=True)
class HeldFrame(Frame):
    """A frame whose RST stays on through integrate, so X and INT sit at VRST while G holds."""

    def levels(self):
        levels = super().levels()
        levels["ph_rst"] = [(0.0, 1)]
        return levels


def edges_deck(code, header, netlist, dummy_line="DUMF", hold=False):
    """One frame from power-down with the beam off, to the end of sample or through a held integrate."""
    frame = HeldFrame() if hold else FRAME
    stop = FRAME.hold_start if hold else FRAME.connect_start
    lines = common_lines(f"CHORAL model: memory edges at code {code}", header, netlist, code, dummy_line)
    lines += [
        sources_text([frame]).rstrip("\n"),
        f"iphoto1 vphoto x1 {AMBIENT:g}",
        f".tran 0.1u {stop:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {GATE} {DRAIN} {SUMMING} {J_PROBE}",
        "run",
        f"wrdata edges.dat {GATE} {DRAIN} {SUMMING} {J_PROBE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rest_deck(header, netlist):
    """The memory at rest while it memorizes: the noise on G, and the admittances from X and from VCN.

    KLU breaks .noise in ngspice, so this deck asks for the sparse solver.
    """
    levels = {"pd": 0, "ph_rst": 1, "ph_sub": 0, "ph_samp": 1, "ph_selj": 1, "ph_sel": 0, "ph_sh": 0}
    lines = common_lines("CHORAL model: the memory at rest in memorize", header, netlist, 0)
    lines.append(".option sparse")
    for phase, level in levels.items():
        lines.append(f"v{phase} {phase}_source 0 {{{level}*vdd}}")
        lines.append(f"r{phase} {phase}_source {phase} 1k")
    lines += [
        f"iphoto1 vphoto x1 dc {AMBIENT:g} ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise {GATE} iphoto1 dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "print onoise_total",
        f"ac dec 1 {ADMITTANCE_BAND[0]:g} {ADMITTANCE_BAND[1]:g}",
        f"let gate_real = real({GATE})",
        f"let gate_imag = imag({GATE})",
        "wrdata admittance.dat gate_real gate_imag",
        "alter iphoto1 acmag=0",
        "alter vcn_probe acmag=1",
        f"ac dec 1 {ADMITTANCE_BAND[0]:g} {ADMITTANCE_BAND[1]:g}",
        f"let gate_real = real({GATE})",
        f"let drain_real = real({DRAIN})",
        "wrdata cascode.dat gate_real drain_real",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def run_deck(folder, text, column):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / "column.spice").write_text(column)
    (folder / ".spiceinit").write_text(trim.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or trim.failed(log):
        raise BenchError(f"ngspice failed on {folder / 'deck.sp'} (see ngspice.log)")
    if operating_point_fell_back(log):
        raise BenchError(f"the operating point of {folder / 'deck.sp'} fell back to a transient one")
    return log


def block_decks(header, netlist):
    """Name, deck and column of each block deck: the held frame at code 0, code 15, MS alone, rest."""
    return {
        "hold": (edges_deck(0, header, netlist, hold=True), column_text()),
        "full": (edges_deck(trim.TOP_CODE, header, netlist), column_text()),
        "switch": (edges_deck(0, header, netlist, "VSSA"), column_text("VSSA")),
        "rest": (rest_deck(header, netlist), column_text()),
    }


def run_blocks(folder, header, netlist):
    for name, (text, column) in block_decks(header, netlist).items():
        run_deck(Path(folder) / name, text, column)
    return read_parameters(folder, temperature(header))


def temperature(header):
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".temp":
            return float(fields[1]) + 273.15
    raise BenchError(f"{header}: no .temp line")


# READINGS

def edge_table(folder):
    try:
        return read(Path(folder) / "edges.dat", ["time", GATE, DRAIN, SUMMING, J_PROBE])
    except WaveformError as error:
        raise BenchError(str(error)) from None


def sample_step(table):
    """G after the sample edge less G at the end of memorize."""
    time, gate = table["time"], table[GATE]
    return (measure.value_at(time, gate, FRAME.connect_start - SETTLED)
            - measure.value_at(time, gate, FRAME.sample_start - SETTLED))


def slope_mean(time, signal, start, stop):
    """Mean of a current as a least-squares slope of its integral sees it, with a parabolic weight."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 5:
        raise BenchError(f"fewer than five samples in {start:g} to {stop:g} s")
    time, signal = time[inside], signal[inside]
    weight = (time - start) * (stop - time)
    return float(np.trapezoid(signal * weight, time) / np.trapezoid(weight, time))


def held_readings(table):
    """From the held frame: each node from the end of memorize to the slope window, and G's droop.

    J rings for a few us after X jumps to VRST, so its move is the slope window's weighted mean.
    """
    time = table["time"]
    memorize = FRAME.sample_start - SETTLED
    start, stop = FRAME.integrate_start + SLOPE_GUARD[0], FRAME.hold_start - SLOPE_GUARD[1]

    def move(name):
        return slope_mean(time, table[name], start, stop) - measure.value_at(time, table[name], memorize)

    return {
        "sample_step": sample_step(table),
        "connect_step": (measure.value_at(time, table[GATE], FRAME.integrate_start - SETTLED)
                         - measure.value_at(time, table[GATE], FRAME.connect_start - SETTLED)),
        "summing_move": move(SUMMING),
        "drain_move": move(DRAIN),
        "j_move": move(J_PROBE),
        "j": measure.value_at(time, table[J_PROBE], memorize),
        "droop": measure.slope(time, table[GATE], start, stop),
    }


def admittance(folder, name, columns):
    """An AC table from the rest deck; a missing or garbled one fails."""
    try:
        table = read(Path(folder) / name, ["frequency"] + columns)
    except WaveformError as error:
        raise BenchError(str(error)) from None
    return table


def rest_readings(folder):
    """gm and C on G from the admittance at X, M1's output conductance, and the noise on G."""
    folder = Path(folder)
    gate = admittance(folder, "admittance.dat", ["gate_real", "gate_imag"])
    low = np.argmin(gate["frequency"])
    high = np.argmax(gate["frequency"])
    impedance = gate["gate_real"] + 1j * gate["gate_imag"]
    if np.any(impedance == 0):
        raise BenchError(f"{folder / 'admittance.dat'}: zero impedance")
    admit = 1 / impedance
    gm = float(admit[low].real)
    capacitance = float(admit[high].imag / (2 * np.pi * gate["frequency"][high]))
    cascode = admittance(folder, "cascode.dat", ["gate_real", "drain_real"])
    if cascode["drain_real"][low] == 0:
        raise BenchError(f"{folder / 'cascode.dat'}: the drain does not follow VCN")
    output = -gm * float(cascode["gate_real"][low] / cascode["drain_real"][low])
    try:
        noise = printed_figures(folder / "ngspice.log", ["onoise_total"])["onoise_total"]
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    if not (gm > 0 and capacitance > 0 and noise > 0):
        raise BenchError(f"{folder}: gm {gm:g} S, C {capacitance:g} F and noise {noise:g} V must be positive")
    return {"gm": gm, "gate_capacitance": capacitance, "output_conductance": output, "gate_noise": noise}


def read_parameters(folder, kelvin):
    folder = Path(folder)
    held = held_readings(edge_table(folder / "hold"))
    full = sample_step(edge_table(folder / "full"))
    alone = sample_step(edge_table(folder / "switch"))
    rest = rest_readings(folder / "rest")
    capacitance = rest["gate_capacitance"]
    if held["summing_move"] <= 0 or held["drain_move"] == 0:
        raise BenchError(f"{folder / 'hold'}: X moved {held['summing_move']:g} V and the drain "
                         f"{held['drain_move']:g} V from memorize to integrate")
    return Parameters(
        j=held["j"],
        gm=rest["gm"],
        gate_capacitance=capacitance,
        charge_switch=capacitance * alone,
        charge_dummy=capacitance * (held["sample_step"] - alone),
        charge_unit=capacitance * (full - held["sample_step"]) / trim.TOP_CODE,
        summing_move=held["summing_move"],
        coupling=held["connect_step"] / held["summing_move"],
        droop=held["droop"],
        drain_move=held["drain_move"],
        output_conductance=rest["output_conductance"],
        j_conductance=-held["j_move"] / held["summing_move"],
        gate_noise=rest["gate_noise"],
        temperature=kelvin,
    )


# TRANSISTORS

def transistor_residual(folder, code, header, netlist):
    """Residual at 2 nA at code on the corner's own supply and temperature, in A of memorized current."""
    frames = [trim.Lit(AMBIENT), trim.Lit(0.0, trim.REFERENCE_BEAM)]
    residual_slope, reference = trim.simulate(folder, f"final_{code:02d}", code, frames, header, netlist)
    share = measure.residual_pct(residual_slope * trim.REFERENCE_BEAM / AMBIENT, reference)
    return share / 100 * AMBIENT


# FIGURES

def parameter_figures(p):
    return {
        "j_na": p.j * 1e9,
        "gm_ns": p.gm * 1e9,
        "gate_pf": p.gate_capacitance * 1e12,
        "charge_switch_fc": p.charge_switch * 1e15,
        "charge_dummy_fc": p.charge_dummy * 1e15,
        "charge_unit_fc": p.charge_unit * 1e15,
        "summing_move_mv": p.summing_move * 1e3,
        "coupling_ppm": p.coupling * 1e6,
        "droop_v_per_s": p.droop,
        "drain_move_mv": p.drain_move * 1e3,
        "output_conductance_ns": p.output_conductance * 1e9,
        "j_conductance_ps": p.j_conductance * 1e12,
        "gate_noise_uv": p.gate_noise * 1e6,
    }


def model_figures(p, search_p, code, transistor):
    model_code, _, _ = search_model(search_p)
    corner_code, _, _ = search_model(p)
    figures = {
        "agreement_pa": abs(residual(p, AMBIENT, code) - transistor) * 1e12,
        "model_residual_pa": residual(p, AMBIENT, code) * 1e12,
        "transistor_residual_pa": transistor * 1e12,
        "code": code,
        "model_code": model_code,
        "model_code_at_corner": corner_code,
        "model_step_pa": step(p) * 1e12,
    }
    figures.update({f"term_{name}_pa": value * 1e12 for name, value in terms(p, AMBIENT, code).items()})
    budget = noise_budget(search_p, AMBIENT)
    figures.update({f"noise_{name}_pa": value * 1e12 for name, value in budget.items()})
    residuals = {candidate: residual(search_p, AMBIENT, candidate) for candidate in range(trim.TOP_CODE + 1)}
    frames, table = frames_needed(residuals, budget["total_estimate"])
    figures["trim_frames"] = frames
    figures["trim_off_pct"] = 100 * table[frames]
    figures["trim_off_one_frame_pct"] = 100 * table[1]
    figures.update(parameter_figures(p))
    figures["kt_over_c_uv"] = model.kt_over_c(p) * 1e6
    return figures


# COMMANDS

def bench():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder and header and netlist and corner):
        print("model bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set",
              file=sys.stderr)
        return 2
    folder, header = Path(folder), Path(header)
    try:
        # The code is the one that make trim recorded for the corner's process, as the frame and
        # mismatch benches take it; the trim bench repeats the search and fails where it differs.
        code = trim.recorded_code(corner)
        # at_search_conditions drops the header's last newline, so the two are compared stripped
        search_header = folder / "search_header.spice"
        search_header.write_text(trim.at_search_conditions(header.read_text()) + "\n")
        same = search_header.read_text().strip() == header.read_text().strip()

        # the block decks at the corner and at the search's conditions, and the 2 nA frame at the
        # code, each a simulation of its own, three at most at a time
        with ThreadPoolExecutor(max_workers=3) as pool:
            corner_blocks = pool.submit(run_blocks, folder / "blocks", header, netlist)
            search_blocks = None if same else pool.submit(run_blocks, folder / "search_blocks", search_header,
                                                          netlist)
            final = pool.submit(transistor_residual, folder, code, header, netlist)
            parameters = corner_blocks.result()
            search_parameters = parameters if search_blocks is None else search_blocks.result()
            transistor = final.result()
        figures = model_figures(parameters, search_parameters, code, transistor)
    except (BenchError, trim.TrimError, measure.MeasureError, WaveformError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    result = {"parameters": asdict(parameters), "search_parameters": asdict(search_parameters),
              "figures": figures}
    (folder / "model_result.json").write_text(json.dumps(result, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# RECORDS

CORNERS = ("tt", "ss", "ff")
RECORD_AMBIENTS = (0.5e-9, 0.75e-9, 1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 5e-9, 7e-9, 10e-9)
RECORD_INTEGRATES = (8, 16, 24, 40, 64, 96, 128, 192, 255)
RECORD_FRAMES = (1, 2, 4, 8, 16, 32, 64)
TRANSISTOR_AMBIENTS = (1e-9, 2e-9, 3e-9, 5e-9)
MISMATCH_SHARE = 0.1595e-2  # sigma of the residual at 2 nA at the trimmed code, mismatch row at tt
MISMATCH_SAMPLES = 10000


def collect(options):
    """Gather the bench's model_result.json of each corner into one parameter file."""
    corners = {}
    for item in options.results:
        name, _, path = item.partition("=")
        result = json.loads(Path(path).read_text())
        corners[name] = {"parameters": result["parameters"], "search_parameters": result["search_parameters"],
                         "code": int(result["figures"]["code"]),
                         "transistor_residual_pa": result["figures"]["transistor_residual_pa"]}
    data = {"generated": "python3 -m choral.model collect, from the model_result.json that "
                         f"signoff sim signoff/choral.toml model --corner NAME writes, at {', '.join(corners)}",
            "corners": corners}
    Path(options.out).write_text(json.dumps(data, indent=1) + "\n")
    return 0


def write_record(path, source, header, rows):
    with open(path, "w") as stream:
        stream.write(f"# Generated by make records (python3 -m choral.model records) from {source}; do not edit.\n")
        stream.write(",".join(header) + "\n")
        for row in rows:
            stream.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def transistor_points(values):
    """Efficiency after trim at 2 nA from values.csv, and at 1, 3 and 5 nA from the trim bench beside it."""
    points = {}
    values = Path(values)
    if not values.is_file():
        return points
    with open(values) as stream:
        for row in csv.DictReader(stream):
            if row["row"] == "trim_residual":
                points.setdefault(row["where"], {})[2e-9] = 100 - float(row["value"])
    for corner in points:
        result = values.parent / "trim" / corner / "trim_result.json"
        if result.is_file():
            figures = json.loads(result.read_text())
            for ambient in TRANSISTOR_AMBIENTS:
                name = f"efficiency_{ambient * 1e9:g}n_pct"
                if name in figures:
                    points[corner][ambient] = figures[name]
    return points


def records(options):
    source = options.parameters
    data = json.loads(Path(source).read_text())
    corners = {name: (Parameters(**entry["parameters"]), Parameters(**entry["search_parameters"]), entry["code"])
               for name, entry in data["corners"].items()}
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    # efficiency against ambient
    rows, names = [], []
    for name, (p, _, code) in corners.items():
        for ambient in RECORD_AMBIENTS:
            parts = terms(p, ambient, code)
            names = list(parts)
            rows.append([name, code, ambient * 1e9, residual(p, ambient, code) * 1e12,
                         model.efficiency_pct(p, ambient, code)] + [value * 1e12 for value in parts.values()])
    write_record(out / "model_efficiency.csv", source,
                 ["corner", "code", "ambient_na", "residual_pa", "efficiency_pct"]
                 + [f"{name}_pa" for name in names], rows)

    # efficiency against INT_COUNT
    rows = []
    for name, (p, _, code) in corners.items():
        for ambient in (1e-9, 2e-9):
            for integrate in RECORD_INTEGRATES:
                frame = Frame(integrate=integrate)
                rows.append([name, code, integrate, ambient * 1e9, residual(p, ambient, code, frame) * 1e12,
                             model.efficiency_pct(p, ambient, code, frame)])
    write_record(out / "model_integration.csv", source,
                 ["corner", "code", "integrate_cycles", "ambient_na", "residual_pa", "efficiency_pct"], rows)

    # trimmed codes over mismatch, searched on the model at 1.8 V, 27 C
    rows = []
    rng = np.random.default_rng(model.SEED)
    sigma = MISMATCH_SHARE * AMBIENT
    for name, (_, search_p, _) in corners.items():
        offsets = rng.normal(0.0, sigma, MISMATCH_SAMPLES)
        found = [trim.search(lambda code: residual(search_p, AMBIENT, code) + offset)[0] for offset in offsets]
        codes, counts = np.unique(found, return_counts=True)
        rows += [[name, int(code), sigma * 1e12, 100.0 * count / MISMATCH_SAMPLES] for code, count in zip(codes, counts)]
    write_record(out / "model_mismatch.csv", source, ["corner", "code", "sigma_pa", "share_pct"], rows)

    # noise and the frames a trim decision averages
    rows = []
    for name, (_, search_p, _) in corners.items():
        budget = noise_budget(search_p, AMBIENT)
        residuals = {code: residual(search_p, AMBIENT, code) for code in range(trim.TOP_CODE + 1)}
        frames, _ = frames_needed(residuals, budget["total_estimate"])
        rows += [[name, term, value * 1e12, "", ""] for term, value in budget.items()]
        rows += [[name, "trim_off", "", count, 100 * model.off_probability(residuals, budget["total_estimate"], count)]
                 for count in RECORD_FRAMES]
        rows.append([name, "trim_frames", "", frames, ""])
    write_record(out / "model_noise.csv", source, ["corner", "item", "pa_rms", "frames", "off_pct"], rows)

    plot_efficiency(corners, transistor_points(options.values), Path(options.plots) / "model_efficiency.png")
    return 0


def plot_efficiency(corners, points, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    ambients = np.geomspace(RECORD_AMBIENTS[0], RECORD_AMBIENTS[-1], 60)
    for index, (name, (p, _, code)) in enumerate(corners.items()):
        colour = f"C{index}"
        axes.plot(ambients * 1e9, [model.efficiency_pct(p, ambient, code) for ambient in ambients], color=colour,
                  label=f"{name}, model, code {code}")
        if name in points:
            known = sorted(points[name].items())
            axes.plot([ambient * 1e9 for ambient, _ in known], [value for _, value in known], "o", color=colour,
                      label=f"{name}, transistors")
    axes.set_xscale("log")
    axes.set_xlabel("ambient photocurrent (nA)")
    axes.set_ylabel("suppression efficiency (%)")
    axes.axhline(95, color="grey", linewidth=0.8, linestyle="--")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    if not points:
        axes.set_title("transistor points left out: no sign-off values.csv", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
