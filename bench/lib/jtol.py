"""Jitter tolerance on the lane model: amplitude ramps, frequency chirps, then narrowing."""

import math
import re
from dataclasses import dataclass, field

from lib.common import NUMBER, BenchError

TRIAL = re.compile(rf"^TRIAL words=(?P<words>\d+) symbols=(?P<symbols>\d+) errors=(?P<errors>\d+) "
                   rf"first_error_word=(?P<first_word>-?\d+) first_error_uipp=(?P<first_uipp>{NUMBER}) "
                   rf"first_error_hz=(?P<first_hz>{NUMBER}) peak_error_ps=(?P<peak>{NUMBER}) "
                   rf"rest_peak_ps=(?P<rest_peak>{NUMBER})$")
VERDICT = re.compile(r"^VERDICT model_bench job=(?P<job>\w+) checks=(?P<checks>\d+) failed=(?P<failed>\d+)$")
JITTER = re.compile(rf"^JITTER rj_ps=(?P<rj>{NUMBER}) rj_seed=(?P<rj_seed>\d+) q_ps=(?P<q>{NUMBER}) "
                    rf"prbs31_seed=(?P<seed>[0-9a-f]{{8}})$")

WORD_SECONDS = 2e-9
# A fixed-amplitude trial lasts ten jitter periods, and never less than this many words.
TRIAL_PERIODS = 10
TRIAL_WORDS = 2500
# A ramp or a chirp moves slowly enough that the loop follows it as it would a steady tone.
SWEEP_PERIODS = 40
SWEEP_WORDS = 10000
GRID_HZ = [1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6, 200e6]
CEILING_UIPP = 8.0
RESOLUTION_UIPP = 0.01
# The chirp between two grid frequencies runs just under the smaller of their ramp results.
CHIRP_SHARE = 0.9
# random jitter on every sampling instant, and the allowance at 1e-9
RJ_PS = 1.0
Q = 6.0
# Every trial runs on each of these PRBS31 seeds in turn, and fails at the first seed that errs. Each run draws its
# random jitter from its PRBS31 seed.
SEEDS = (0x2AAA5555, 0x1D872B41, 0x4F1BBCDC, 0x62E8A3B9)
FEWEST_SEEDS = 4


@dataclass
class Trial:
    words: int
    symbols: int
    errors: int
    first_error_uipp: float | None
    first_error_hz: float | None
    peak_error_ps: float
    rest_peak_ps: float
    prbs31_seed: int | None = None
    rj_ps: float | None = None
    q_ps: float | None = None
    seeds: int = 1


def assumed_jitter(text):
    """The random jitter, Q allowance and PRBS31 seed that a model bench log says it ran with. They must be the
    specification's 1 ps rms and Q of 6.0."""
    found = [match for match in map(JITTER.match, (line.strip() for line in text.splitlines())) if match]
    if len(found) != 1:
        raise BenchError(f"the model printed {len(found)} JITTER lines, not one")
    rj_ps, q_ps = float(found[0]["rj"]), float(found[0]["q"])
    if abs(rj_ps - RJ_PS) > 1e-9 or abs(q_ps - Q * RJ_PS) > 1e-9:
        raise BenchError(f"the model ran with {rj_ps} ps rms of random jitter and a {q_ps} ps allowance, "
                         f"not {RJ_PS} and {Q * RJ_PS}")
    return rj_ps, q_ps, int(found[0]["seed"], 16)


def parse_trial(text):
    """The one trial of a model bench log; a log without exactly one TRIAL line, without the specification's random
    jitter or with a failed check is refused."""
    lines = [line.strip() for line in text.splitlines()]
    found = [match for match in map(TRIAL.match, lines) if match]
    verdicts = [match for match in map(VERDICT.match, lines) if match]
    if len(found) != 1:
        raise BenchError(f"the trial printed {len(found)} TRIAL lines, not one")
    if len(verdicts) != 1 or verdicts[0]["job"] != "trial":
        raise BenchError("the trial printed no verdict of its own")
    if int(verdicts[0]["failed"]) != 0:
        failures = [line for line in lines if line.startswith("FAIL")]
        raise BenchError(f"the trial failed {verdicts[0]['failed']} checks: {failures[0] if failures else '?'}")
    rj_ps, q_ps, seed = assumed_jitter(text)
    match = found[0]
    errors = int(match["errors"])
    first = int(match["first_word"])
    if (errors > 0) != (first >= 0):
        raise BenchError("the trial's error count and its first error disagree")
    return Trial(int(match["words"]), int(match["symbols"]), errors,
                 float(match["first_uipp"]) if first >= 0 else None, float(match["first_hz"]) if first >= 0 else None,
                 float(match["peak"]), float(match["rest_peak"]), seed, rj_ps, q_ps)


def words_for(hz, periods, minimum):
    if not hz > 0:
        raise BenchError(f"jitter frequency {hz!r} is not positive")
    return max(minimum, math.ceil(periods / hz / WORD_SECONDS))


@dataclass
class Tolerance:
    hz: float
    uipp: float
    failing_uipp: float | None
    ramp_uipp: float | None
    chirp: list = field(default_factory=list)
    trials: int = 0
    symbols: int = 0
    peak_error_ps: float = 0.0

    @property
    def at_ceiling(self):
        return self.failing_uipp is None


class Search:
    """Drives the trials. `run(hz, uipp, words, hz_end, uipp_end, seed)` runs one on one PRBS31 seed and returns its
    Trial."""

    def __init__(self, run, ceiling=CEILING_UIPP, resolution=RESOLUTION_UIPP, log=None, seeds=SEEDS):
        if len(seeds) < FEWEST_SEEDS or len(set(seeds)) != len(seeds):
            raise BenchError(f"a trial needs at least {FEWEST_SEEDS} different PRBS31 seeds, not {list(seeds)}")
        if not all(0 < seed < 1 << 31 for seed in seeds):
            raise BenchError(f"PRBS31 seeds must be 31-bit and not zero: {list(seeds)}")
        self.run = run
        self.seeds = tuple(seeds)
        self.ceiling = ceiling
        self.resolution = resolution
        self.log = log or (lambda text: None)
        self.trials = 0
        self.runs = 0
        self.symbols = 0

    def trial(self, hz, uipp, words, hz_end=None, uipp_end=None):
        """One trial on each seed in turn. It stops at the first seed that errs and returns that seed's run; a trial
        that holds returns the worst peak error over every seed."""
        hz_end = hz if hz_end is None else hz_end
        uipp_end = uipp if uipp_end is None else uipp_end
        self.trials += 1
        peak = rest_peak = 0.0
        for count, seed in enumerate(self.seeds, 1):
            result = self.run(hz, uipp, words, hz_end, uipp_end, seed)
            self.runs += 1
            self.symbols += result.symbols
            peak = max(peak, result.peak_error_ps)
            rest_peak = max(rest_peak, result.rest_peak_ps)
            if result.errors:
                break
        result.prbs31_seed = seed
        result.seeds = count
        result.peak_error_ps = peak
        result.rest_peak_ps = rest_peak
        return result

    def holds(self, hz, uipp):
        """A fixed amplitude for ten periods: no error, and the trial's peak sampling error."""
        result = self.trial(hz, uipp, words_for(hz, TRIAL_PERIODS, TRIAL_WORDS))
        self.log(f"{hz / 1e6:g} MHz, {uipp:.4f} UIpp: {self.outcome(result)}, peak error {result.peak_error_ps:.1f} ps")
        return result.errors == 0, result.peak_error_ps

    @staticmethod
    def outcome(result):
        if result.errors:
            return f"{result.errors} errors on seed {result.prbs31_seed:08x} ({result.seeds} of the seeds run)"
        return f"0 errors on {result.seeds} seeds"

    def ramp(self, hz):
        """Amplitude at the first error of a ramp from zero to the ceiling, None if none came."""
        result = self.trial(hz, 0.0, words_for(hz, SWEEP_PERIODS, SWEEP_WORDS), uipp_end=self.ceiling)
        self.log(f"ramp at {hz / 1e6:g} MHz: first error at "
                 + (f"{result.first_error_uipp:.3f} UIpp" if result.errors else "none"))
        return result.first_error_uipp if result.errors else None

    def chirp(self, uipp, low_hz, high_hz):
        """Frequency of the first error of a rising chirp at a fixed amplitude, None if none came."""
        result = self.trial(low_hz, uipp, words_for(low_hz, SWEEP_PERIODS, SWEEP_WORDS), hz_end=high_hz)
        self.log(f"chirp at {uipp:.3f} UIpp from {low_hz / 1e6:g} to {high_hz / 1e6:g} MHz: first error "
                 + (f"at {result.first_error_hz / 1e6:.3g} MHz" if result.errors else "none"))
        return result.first_error_hz if result.errors else None

    def curve(self, grid=GRID_HZ):
        """Ramps at every grid frequency, then a chirp between each pair of neighbours just under the lower ramp
        result. Returns the ramp results and the chirps' (frequency, amplitude) points where errors began."""
        ramps = {hz: self.ramp(hz) for hz in grid}
        dips = []
        for low, high in zip(grid, grid[1:]):
            known = [value for value in (ramps[low], ramps[high]) if value is not None]
            level = CHIRP_SHARE * (min(known) if known else self.ceiling)
            found = self.chirp(level, low, high)
            if found is not None:
                dips.append((found, level))
        return ramps, dips

    def narrow(self, hz, upper=None):
        """Largest amplitude that holds at `hz`, to the resolution, between amplitudes each verified by a trial.

        `upper` is where to start looking (a ramp's first error); the bracket widens until one end fails and the
        other holds."""
        start_trials, start_symbols = self.trials, self.symbols
        upper = self.ceiling if upper is None else min(max(upper, self.resolution), self.ceiling)
        peak = 0.0

        # an upper end that fails
        while True:
            held, error = self.holds(hz, upper)
            if not held:
                break
            peak = max(peak, error)
            if upper >= self.ceiling:
                return Tolerance(hz, upper, None, None, trials=self.trials - start_trials,
                                 symbols=self.symbols - start_symbols, peak_error_ps=peak)
            upper = min(self.ceiling, 1.25 * upper)

        # a lower end that holds
        lower = upper / 2
        while True:
            if lower < self.resolution:
                return Tolerance(hz, 0.0, upper, None, trials=self.trials - start_trials,
                                 symbols=self.symbols - start_symbols, peak_error_ps=peak)
            held, error = self.holds(hz, lower)
            if held:
                peak = max(peak, error)
                break
            upper, lower = lower, lower / 2

        while upper - lower > self.resolution:
            middle = (upper + lower) / 2
            held, error = self.holds(hz, middle)
            if held:
                lower = middle
                peak = max(peak, error)
            else:
                upper = middle
        return Tolerance(hz, lower, upper, None, trials=self.trials - start_trials, symbols=self.symbols - start_symbols,
                         peak_error_ps=peak)

    def tolerance(self, hz, ramps, dips):
        """Narrowing at `hz`, started from the lowest first error seen at or near it by the ramps and chirps."""
        if hz not in ramps:
            raise BenchError(f"{hz / 1e6:g} MHz is not a ramp frequency")
        near = [uipp for found, uipp in dips if hz / 2 <= found <= 2 * hz]
        seen = [value for value in [ramps[hz], *near] if value is not None]
        result = self.narrow(hz, min(seen) if seen else None)
        result.ramp_uipp = ramps[hz]
        result.chirp = near
        return result
