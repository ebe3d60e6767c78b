import dataclasses
import json
import math
import pathlib

import numpy as np

# ROW AND CLOCKS
PERIOD_NS = 16.0  # CNT_CLK
HALF_NS = 8.0  # CNT_CLK to CNT_CLKb
LSB_NS = 0.5
LSB_UV = 1e6 / 2048  # bench ramp, 1.0 V over 2048 LSB
TAPS = 16
LAST_EDGE = 129  # half-period edges read in one conversion: 64 counts, then the CNT_CLKb edge after them
READ_EDGE = 130  # the CNT_CLK edge that reads the conversion
FULL_CODE = 2047
RESET_RAMP_NS = 24.0  # reset ramp crosses its auto-zero level after that conversion's start edge
SIGNAL_RAMP_NS = -42.5  # signal ramp crosses it before that conversion's start edge
CDS_OFFSET = round((RESET_RAMP_NS - SIGNAL_RAMP_NS) / LSB_NS)  # added to D_sig - D_rst
ROW_US = 2.72

# TONE
TONE_HZ = 2064.0
TONE_LOW = 0.0  # full scale, codes 0 to 2047
TONE_HIGH = 2047.0
ROWS = 4096
RESET_POSITIONS = 8


class ParameterError(ValueError):
    pass


# BLOCK PARAMETERS

@dataclasses.dataclass(frozen=True)
class Chain:
    """Tap times after the chain input, and the stop generator seen from the start edge. Each pair is
    (CNT_CLK, CNT_CLKb): the arm window a, delta (stop path less the chain input delay) and the stop
    delay from the clock edge to qa or qb."""
    taps_ns: tuple
    arm_ns: tuple
    delta_ns: tuple
    stop_ns: tuple


@dataclasses.dataclass(frozen=True)
class Column:
    chain: Chain
    trip_ns: tuple  # (level, reset, signal): ramp crossing to chain start of each conversion in ns
    noise_uv: float  # comparator noise, ADC input referred


def ideal_chain(arm_ns=0.2, delta_ns=0.1, stop_ns=0.3):
    """A chain of exact 500 ps stages, for stimulus and tests."""
    return Chain(tuple(LSB_NS * (i + 1) for i in range(TAPS)), (arm_ns, arm_ns), (delta_ns, delta_ns),
                 (stop_ns, stop_ns))


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _pair(value, name):
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise ParameterError(f"{name} must hold a CNT_CLK and a CNT_CLKb value")
    return tuple(_number(item, name) for item in value)


def column_from(parameters):
    """A Column from the block runs' dictionary; any missing, extra or garbled entry fails."""
    expected = {"taps_ns", "arm_ns", "delta_ns", "stop_ns", "trip_ns", "noise_uv"}
    if not isinstance(parameters, dict):
        raise ParameterError("block parameters must be a dictionary")
    if set(parameters) != expected:
        raise ParameterError(f"block parameters differ in {sorted(set(parameters) ^ expected)}")
    taps = parameters["taps_ns"]
    if not isinstance(taps, (list, tuple)) or len(taps) != TAPS:
        raise ParameterError(f"taps_ns must hold {TAPS} tap times")
    taps = tuple(_number(tap, "taps_ns") for tap in taps)
    if any(later <= earlier for earlier, later in zip(taps, taps[1:])) or taps[0] <= 0:
        raise ParameterError("tap times must rise from the chain input, tap 1 first")
    table = parameters["trip_ns"]
    if not isinstance(table, (list, tuple)) or not table:
        raise ParameterError("trip_ns must list (level, reset, signal) rows")
    table = tuple(sorted(tuple(_number(item, "trip_ns") for item in _checked_row(row)) for row in table))
    if len({row[0] for row in table}) != len(table):
        raise ParameterError("trip_ns lists a level twice")
    arm = _pair(parameters["arm_ns"], "arm_ns")
    if not all(0 < value < HALF_NS for value in arm):
        raise ParameterError("the arm window must lie inside one half period")
    stop = _pair(parameters["stop_ns"], "stop_ns")
    if not all(value > 0 for value in stop):
        raise ParameterError("stop delays must be positive")
    noise = _number(parameters["noise_uv"], "noise_uv")
    if noise < 0:
        raise ParameterError("noise_uv must not be negative")
    chain = Chain(taps, arm, _pair(parameters["delta_ns"], "delta_ns"), stop)
    return Column(chain, table, noise)


def _checked_row(row):
    if not isinstance(row, (list, tuple)) or len(row) != 3:
        raise ParameterError("trip_ns must list (level, reset, signal) rows")
    return row


def load(path):
    try:
        text = pathlib.Path(path).read_text()
        parameters = json.loads(text)
    except (OSError, json.JSONDecodeError) as failure:
        raise ParameterError(f"cannot read block parameters from {path}: {failure}") from None
    return column_from(parameters)


def parameters_of(column):
    chain = column.chain
    return {"taps_ns": list(chain.taps_ns), "arm_ns": list(chain.arm_ns), "delta_ns": list(chain.delta_ns),
            "stop_ns": list(chain.stop_ns), "trip_ns": [list(row) for row in column.trip_ns],
            "noise_uv": column.noise_uv}


# ONE CONVERSION

@dataclasses.dataclass(frozen=True)
class Stops:
    """Per conversion: the stopping half-period edge j (CNT_CLKb when odd), and the frozen taps.
    j is 0 where nothing stopped the chain (over-range)."""
    edge: np.ndarray
    taps: np.ndarray  # bool, conversions x 16, tap 1 first

    @property
    def over(self):
        return self.edge == 0

    @property
    def ones(self):
        return self.taps.sum(axis=1)

    @property
    def k(self):
        return self.edge // 2

    @property
    def half(self):
        return self.edge % 2


def stop(chain, start_ns):
    """The first CNT_CLK or CNT_CLKb edge more than the arm window after the chain start stops the
    chain, and the taps whose own delay lies before that edge plus delta are frozen high. start_ns is
    the chain start after the count start edge. A chain that started before that edge waits for arm,
    which rises just after it, and stops on the first CNT_CLKb edge with every tap high."""
    start = np.atleast_1d(np.asarray(start_ns, dtype=float))
    arm = np.asarray(chain.arm_ns)
    delta = np.asarray(chain.delta_ns)
    taps = np.asarray(chain.taps_ns)

    armed = np.maximum(start, 0.0)
    edge = np.floor(armed / HALF_NS).astype(int) + 1
    lead = edge * HALF_NS - armed
    edge = np.where(lead > arm[edge % 2], edge, edge + 1)
    window = edge * HALF_NS - start + delta[edge % 2]
    frozen = taps[np.newaxis, :] < window[:, np.newaxis]

    # A stop flip-flop that sets after the next CNT_CLK edge is seen one count late.
    to_sampling = np.where(edge % 2 == 0, PERIOD_NS, HALF_NS)
    late = np.asarray(chain.stop_ns)[edge % 2] >= to_sampling
    edge = np.where(late, edge + 2, edge)

    # With no stop the latches are still open when the logic reads them, and show the taps that
    # have risen by then.
    over = edge > LAST_EDGE
    edge = np.where(over, 0, edge)
    read = taps[np.newaxis, :] < (READ_EDGE * HALF_NS - start)[:, np.newaxis]
    frozen = np.where(over[:, np.newaxis], read, frozen)
    return Stops(edge, frozen)


def conversion_code(stops):
    """D = 32k + 16h - n, and the full code where nothing stopped the chain."""
    code = 32 * stops.k + 16 * stops.half - stops.ones
    return np.where(stops.over, FULL_CODE, code)


def cds(reset, signal):
    """Output code, flag and over-range of a row from its two conversions, as the logic forms them.
    A conversion with no stop reads full scale."""
    difference = conversion_code(signal) - conversion_code(reset) + CDS_OFFSET
    over_range = reset.over | signal.over
    dout = np.where(over_range, FULL_CODE, np.clip(difference, 0, FULL_CODE))
    flag = (reset.ones == TAPS) | (signal.ones == TAPS)
    return dout, flag, over_range


# ROW

def trip(column, level):
    """Reset and signal delays at each level, interpolated between the front-end runs' levels."""
    levels, reset, signal = np.array(column.trip_ns).T
    return np.interp(level, levels, reset), np.interp(level, levels, signal)


def starts(column, level, reset_shift_lsb=0.0, rng=None):
    """Chain starts of the reset and signal conversions for each level, after their count start
    edges. The comparator noise moves each flip by its own Gaussian draw, turned into time by the
    ramp slope of one LSB per 500 ps."""
    level = np.atleast_1d(np.asarray(level, dtype=float))
    trip_rst, trip_sig = trip(column, level)
    reset = RESET_RAMP_NS + trip_rst + reset_shift_lsb * LSB_NS
    signal = SIGNAL_RAMP_NS + level * LSB_NS + trip_sig
    if rng is not None and column.noise_uv > 0:
        sigma_ns = column.noise_uv / LSB_UV * LSB_NS
        reset = reset + rng.normal(0.0, sigma_ns, level.shape)
        signal = signal + rng.normal(0.0, sigma_ns, level.shape)
    return reset, signal


def convert(column, level, reset_shift_lsb=0.0, rng=None):
    """Output codes of rows at the given levels (LSB), with the noise drawn from rng when given."""
    reset, signal = starts(column, level, reset_shift_lsb, rng)
    dout, _, _ = cds(stop(column.chain, reset), stop(column.chain, signal))
    return dout


def reset_position(column, level=(TONE_LOW + TONE_HIGH) / 2):
    """Where the reset conversion's noiseless start falls inside its LSB, 0 to 1, in a row whose
    previous and present levels are the given one."""
    reset, _ = starts(column, level)
    edges = reset[0] / LSB_NS
    return edges - math.floor(edges)


# SINE FIT (IEEE 1241, FOUR PARAMETERS)

def sine_fit(samples, times, frequency, iterations=12):
    """Amplitude terms A, B, offset C and angular frequency w of y = A cos(wt) + B sin(wt) + C,
    refined from the given frequency by Newton steps on w."""
    y = np.asarray(samples, dtype=float)
    t = np.asarray(times, dtype=float)
    w = 2 * math.pi * frequency
    three = np.column_stack([np.cos(w * t), np.sin(w * t), np.ones_like(t)])
    a, b, c = np.linalg.lstsq(three, y, rcond=None)[0]
    for _ in range(iterations):
        four = np.column_stack([np.cos(w * t), np.sin(w * t), np.ones_like(t),
                                t * (-a * np.sin(w * t) + b * np.cos(w * t))])
        a, b, c, dw = np.linalg.lstsq(four, y, rcond=None)[0]
        w += dw
        if abs(dw) < 1e-12 * w:
            break
    return a, b, c, w


def sndr_db(samples, times, frequency):
    a, b, c, w = sine_fit(samples, times, frequency)
    fitted = a * np.cos(w * times) + b * np.sin(w * times) + c
    residue = np.asarray(samples, dtype=float) - fitted
    signal_rms = math.hypot(a, b) / math.sqrt(2)
    noise_rms = math.sqrt(np.mean(residue ** 2))
    if noise_rms == 0:
        raise ValueError("the codes follow the fitted sine exactly")
    return 20 * math.log10(signal_rms / noise_rms)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def sfdr_db(samples, lobe=6):
    """Fundamental against the largest other component of a 4-term Blackman-Harris spectrum, which
    keeps the tone's leakage near -92 dB. Components within lobe bins of DC or the tone are left out."""
    spectrum = power_spectrum(samples)
    peak = int(np.argmax(spectrum[lobe:])) + lobe
    fundamental = spectrum[max(peak - lobe, 0):peak + lobe + 1].sum()
    others = spectrum.copy()
    others[:lobe + 1] = 0
    others[max(peak - lobe, 0):peak + lobe + 1] = 0
    spur_bin = int(np.argmax(others))
    spur = others[max(spur_bin - 3, 0):spur_bin + 4].sum()
    return 10 * math.log10(fundamental / spur)


def power_spectrum(samples):
    y = np.asarray(samples, dtype=float)
    n = len(y)
    k = np.arange(n)
    window = (0.35875 - 0.48829 * np.cos(2 * math.pi * k / n) + 0.14128 * np.cos(4 * math.pi * k / n)
              - 0.01168 * np.cos(6 * math.pi * k / n))
    return np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2


# TONE AND RAMP

def tone(rows=ROWS, frequency=TONE_HZ, low=TONE_LOW, high=TONE_HIGH, phase=0.0):
    times = np.arange(rows) * ROW_US * 1e-6
    levels = (low + high) / 2 + (high - low) / 2 * np.sin(2 * math.pi * frequency * times + phase)
    return times, levels


def tone_figures(column, seed=1, reset_shift_lsb=0.0):
    times, levels = tone()
    rng = np.random.default_rng(seed)
    codes = convert(column, levels, reset_shift_lsb, rng)
    sndr = sndr_db(codes, times, TONE_HZ)
    return {"sndr_db": sndr, "enob": enob(sndr), "sfdr_db": sfdr_db(codes)}, codes


def worst_reset_sndr(column, seed=1, positions=RESET_POSITIONS):
    """Lowest SNDR over reset flips spread evenly across one LSB from the block runs' own position."""
    found = []
    for step in range(positions):
        figures, _ = tone_figures(column, seed, step / positions)
        found.append(figures["sndr_db"])
    return min(found)


def linearity(column, steps_per_lsb=64, low=-16.0, high=FULL_CODE - 16):
    """DNL and INL in LSB from the code density of a noiseless slow ramp from below the range to 16
    LSB short of its top, over the codes between the ramp's first and last. The top codes are left
    out, because a slow corner reads its last levels as full scale. A missing code reads a DNL of -1."""
    levels = np.arange(low, high, 1.0 / steps_per_lsb)
    codes = convert(column, levels)
    if codes[-1] - codes[0] < 3:
        raise ValueError("the slow ramp's codes do not rise")
    hits = np.bincount(codes, minlength=codes[-1] + 1)[codes[0] + 1:codes[-1]]
    dnl = hits / hits.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))  # at each code's lower transition
    return inl, dnl


# CHAIN MISMATCH

def stage_sigma_from_record(path):
    """Sigma of one stage's delay in ns, from the span sigma of the chain's mismatch record. The 16
    stages draw alone, so the span's sigma is four times a stage's."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as failure:
        raise ParameterError(f"cannot read the chain mismatch record: {failure}") from None
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[0] == "span (ns)":
            try:
                sigma = float(cells[2])
            except (IndexError, ValueError):
                break
            if not math.isfinite(sigma) or sigma <= 0:
                break
            return sigma / math.sqrt(TAPS)
    raise ParameterError("the chain mismatch record has no readable span sigma")


def with_stage_spread(column, stage_sigma_ns, seed=1):
    """The column with one fixed draw of stage-delay mismatch added along its chain."""
    rng = np.random.default_rng(seed)
    steps = rng.normal(0.0, stage_sigma_ns, TAPS)
    taps = np.asarray(column.chain.taps_ns) + np.cumsum(steps)
    if np.any(np.diff(taps) <= 0) or taps[0] <= 0:
        raise ParameterError("the drawn stage spread reorders the taps")
    chain = dataclasses.replace(column.chain, taps_ns=tuple(float(tap) for tap in taps))
    return dataclasses.replace(column, chain=chain)
