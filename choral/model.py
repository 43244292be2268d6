"""Error and noise model of the pixel's current memory, against ambient, trim code and frame timing."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import measure, trim
from .phases import CLOCK, Frame
from .post import SLOPE_GUARD

CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
AMBIENT = trim.SEARCH_AMBIENT
SETTLED = 0.2e-6      # the bench reads G this long before each edge
RARE = 0.01           # a noisy trim must end off the noiseless code less often than this
FRAME_COUNTS = (1, 2, 4, 8, 16, 32, 64, 128)
TRIALS = 20000
SEED = 1


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters, each taken from a block deck of the model bench at AMBIENT."""

    j: float                    # J into the pixel at the end of memorize, A
    gm: float                   # memory transconductance at J plus AMBIENT, S
    gate_capacitance: float     # G with X while the switch is on, F
    charge_switch: float        # onto G at the sample edge from MS alone, C
    charge_dummy: float         # onto G from the full-swing dummy DUMF, C
    charge_unit: float          # onto G from one trim unit, C
    summing_move: float         # X from the end of memorize to the slope window, V
    coupling: float             # move of G over the move of X at the connect edge
    droop: float                # rate of G while it holds, V/s
    drain_move: float           # M1's drain over the same span, V
    output_conductance: float   # M1 at its drain, S
    j_conductance: float        # fall of J against the rise of X, S
    gate_noise: float           # rms on G while the switch is on, V (estimate from .noise)
    temperature: float = 300.15  # K

    @property
    def slope_voltage(self):
        """n Ut of the memory, which is in weak inversion."""
        return (self.j + AMBIENT) / self.gm

    @property
    def cascode_gain(self):
        return self.summing_move / self.drain_move


# OPERATING POINT

def memorized(p, ambient):
    return p.j + ambient


def transconductance(p, ambient):
    return memorized(p, ambient) / p.slope_voltage


def summing_move(p, ambient):
    """X moves from G's memorize level up to VRST, and G sits n Ut ln(I / I(2 nA)) lower at less current."""
    return p.summing_move - p.slope_voltage * math.log(memorized(p, ambient) / memorized(p, AMBIENT))


def trim_charge(p, code):
    """Binary weights times the unit segment's charge."""
    units = sum(((code >> bit) & 1) << bit for bit in range(trim.BITS))
    return units * p.charge_unit


# ERROR TERMS (A into INT, positive where M1 sinks less than it memorized)

def settling(p, ambient, memorize=Frame().memorize):
    """What the memory still carries above J plus ambient after MEM_COUNT cycles from VRST."""
    tau = p.gate_capacitance / transconductance(p, ambient)
    start = math.exp(-summing_move(p, ambient) / p.slope_voltage)
    final = memorized(p, ambient)
    carried = final / (1 - (1 - start) * math.exp(-memorize * CLOCK / tau))
    return -(carried - final)


def injection(p, ambient, code):
    charge = p.charge_switch + p.charge_dummy + trim_charge(p, code)
    return -transconductance(p, ambient) / p.gate_capacitance * charge


def coupling(p, ambient):
    return -transconductance(p, ambient) * p.coupling * summing_move(p, ambient)


def droop_time(integrate):
    """Mean age of the slope window's droop, counted from where the bench reads G after connect."""
    frame = Frame(integrate=integrate)
    window = (frame.integrate_start + SLOPE_GUARD[0] + frame.hold_start - SLOPE_GUARD[1]) / 2
    return window - (frame.integrate_start - SETTLED)


def leakage(p, ambient, integrate=Frame().integrate):
    """A G that droops lowers M1's current linearly, which a least-squares slope reads at mid-window."""
    return -transconductance(p, ambient) * p.droop * droop_time(integrate)


def drain(p, ambient):
    """M1's drain follows X through the cascode's gain."""
    return -p.output_conductance * summing_move(p, ambient) / p.cascode_gain


def j_change(p, ambient):
    return -p.j_conductance * summing_move(p, ambient)


def terms(p, ambient, code, frame=Frame()):
    return {
        "settling": settling(p, ambient, frame.memorize),
        "injection": injection(p, ambient, code),
        "coupling": coupling(p, ambient),
        "leakage": leakage(p, ambient, frame.integrate),
        "drain": drain(p, ambient),
        "j_change": j_change(p, ambient),
    }


def residual(p, ambient, code, frame=Frame()):
    return sum(terms(p, ambient, code, frame).values())


def efficiency_pct(p, ambient, code, frame=Frame()):
    return measure.efficiency_pct(100 * residual(p, ambient, code, frame) / ambient)


def worst_efficiency_pct(p, code, ambients=trim.EFFICIENCY_AMBIENTS,
                         frames=(Frame(), Frame(integrate=trim.LONG_INTEGRATE))):
    return measure.worst([efficiency_pct(p, ambient, code, frame) for ambient in ambients for frame in frames],
                         "min")


# TRIM SEARCH

def search_model(p, ambient=AMBIENT):
    """The tester's search (choral.trim.search) on the model's residual."""
    return trim.search(lambda code: residual(p, ambient, code))


def step(p, ambient=AMBIENT):
    return transconductance(p, ambient) / p.gate_capacitance * p.charge_unit


# NOISE (A rms on one frame's residual)

def window(integrate=Frame().integrate):
    return integrate * CLOCK - SLOPE_GUARD[0] - SLOPE_GUARD[1]


def gate_sample(p, ambient):
    """Sampled noise of the memory loop on G, from .noise (an estimate)."""
    return transconductance(p, ambient) * p.gate_noise


def shot_memorize(p, ambient):
    """Photocurrent shot noise through the memory's first-order loop, noise bandwidth gm / 4C."""
    return math.sqrt(2 * CHARGE * ambient * transconductance(p, ambient) / (4 * p.gate_capacitance))


def shot_integrate(current, integrate=Frame().integrate):
    """Shot noise read by a least-squares slope, whose variance on a random walk is 6/5 of an end-to-end one."""
    return math.sqrt(6 / 5 * CHARGE * current / window(integrate))


def noise_budget(p, ambient, beam=0.0, integrate=Frame().integrate):
    """Noise terms of one frame; the sampled noise on G and the channel noise are estimates."""
    budget = {
        "gate_estimate": gate_sample(p, ambient),
        "shot_memorize": shot_memorize(p, ambient),
        "shot_integrate": shot_integrate(ambient + beam, integrate),
        # M1 and J both conduct through the integration; their channel noise is taken as shot noise
        "channel_estimate": shot_integrate(memorized(p, ambient) + p.j, integrate),
    }
    budget["total_estimate"] = math.sqrt(sum(value**2 for value in budget.values()))
    return budget


def kt_over_c(p):
    """kT/C on G alone, for comparison with the .noise estimate."""
    return math.sqrt(BOLTZMANN * p.temperature / p.gate_capacitance)


# TRIM UNDER NOISE (DR14)

def off_probability(residuals, sigma, frames, trials=TRIALS, seed=SEED):
    """Share of noisy searches that end on another code than the noiseless one.

    Each decision reads the mean of frames frames, and a code read once is kept, as the tester does.
    """
    rng = np.random.default_rng(seed)
    codes = sorted(residuals)
    noiseless, _, _ = trim.search(lambda code: residuals[code])
    spread = sigma / math.sqrt(frames)
    off = 0
    for _ in range(trials):
        draw = dict(zip(codes, rng.normal(0.0, spread, len(codes))))
        code, _, _ = trim.search(lambda code: residuals[code] + draw[code])
        off += code != noiseless
    return off / trials


def frames_needed(residuals, sigma, rare=RARE, counts=FRAME_COUNTS):
    """The fewest frames a decision, from counts, that make an off search rarer than rare.

    Where the two final codes' residuals are nearly equal and opposite no count does, and the
    largest count is returned with its table, so the caller must check the probability.
    """
    table = {}
    for count in counts:
        table[count] = off_probability(residuals, sigma, count)
        if table[count] < rare:
            break
    return count, table


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    recorder = commands.add_parser("records")
    recorder.add_argument("--parameters", required=True)
    recorder.add_argument("--out", default="doc/records")
    recorder.add_argument("--plots", default="doc/plots")
    recorder.add_argument("--values", default="build/signoff/choral/spec/values.csv")
    collector = commands.add_parser("collect")
    collector.add_argument("results", nargs="+", metavar="CORNER=RESULT")
    collector.add_argument("--out", default="doc/records/model_parameters.json")
    options = parser.parse_args(argv)

    # the bench module imports this one
    from . import model_bench
    if options.command == "bench":
        return model_bench.bench()
    if options.command == "collect":
        return model_bench.collect(options)
    return model_bench.records(options)


if __name__ == "__main__":
    sys.exit(main())
