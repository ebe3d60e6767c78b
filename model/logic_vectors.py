import dataclasses
import pathlib
import re

import numpy as np

import column_model as model

PS_PER_NS = 1000
ROW_CLOCKS = 170  # 2.72 us, the row's last edge reads the signal conversion
GAP_ROW_CLOCKS = 171  # one idle edge before the next row_sync
LATE_ROW_CLOCKS = 180
MAX_ROW_CLOCKS = 480
IDLE_ROW_CLOCKS = 400  # row_sync missing for more than a row
ABORT_PHASE = 80  # rst_n falls inside the reset conversion's count
RESET_PHASE_LIMIT = ROW_CLOCKS - 4

# TONE ROWS
# The trip delay puts the reset code near 137 LSB and the signal code of level 0 near 4 LSB.
TONE_ROWS = 32
TONE_SEED = 7
TRIP_RST_NS = 44.6
TRIP_SIG_NS = 44.6
NOISE_UV = 93.4

# FLIP PLACEMENT
NO_FLIP_NS = 1100.0  # past the last edge a conversion reads
OUTSIDE_NS = 0.05  # beyond the arm window, either way
MID_RESET_NS = 60.25
EARLY_NS = -3.0  # a signal flip before its count start edge
TDC_RELEASE_NS = 1.0  # the latches follow the taps once tdc_rst falls after the start edge

FIELDS = 19
LABEL = re.compile(r"^[a-z][a-z0-9_]{0,23}$")


class VectorError(ValueError):
    pass


# VECTORS

@dataclasses.dataclass(frozen=True)
class Conversion:
    """One conversion as the latches present it: the stopping half-period edge j after the count
    start edge (0 when nothing stopped the chain), qa or qb rising stop_ps after it, the other
    flip-flop rising other_ps after the next edge, and q<16:1> (tap 1 in bit 0) settled settle_ps
    after edge j."""
    edge: int
    stop_ps: int
    other_ps: int
    q: int
    settle_ps: int

    @property
    def clock(self):
        if self.edge == 0:
            return "-"
        return "b" if self.edge % 2 else "a"


NO_STOP = Conversion(0, 0, 0, 0, 0)


@dataclasses.dataclass(frozen=True)
class Row:
    label: str
    clocks: int
    reset_phase: int  # rst_n falls after this phase's edge, and the row is never read; 0 for none
    reset: Conversion
    signal: Conversion
    dout: int
    valid: int
    flag: int
    over_range: int


def conversion(chain, edge, taps, start_ns):
    """The latch outputs of one conversion stopped on edge j with the given frozen taps."""
    edge = int(edge)
    frozen = [tap for tap, high in zip(chain.taps_ns, taps) if high]
    q = sum(1 << index for index, high in enumerate(taps) if high)
    if edge == 0:
        # No stop: the open latches show the taps that rose before the read.
        if not frozen:
            return NO_STOP
        return Conversion(0, 0, 0, q, round((start_ns + max(frozen)) * PS_PER_NS))
    stop_ns = chain.stop_ns[edge % 2]
    other_ns = chain.stop_ns[(edge + 1) % 2]
    to_sampling = model.HALF_NS if edge % 2 else model.PERIOD_NS
    if stop_ns >= to_sampling:
        raise VectorError("a stop delay reaches the CNT_CLK edge that samples it")
    settle_ns = max(start_ns + max(frozen), TDC_RELEASE_NS) - edge * model.HALF_NS if frozen else 0.0
    return Conversion(edge, round(stop_ns * PS_PER_NS), round(other_ns * PS_PER_NS), q, round(settle_ns * PS_PER_NS))


@dataclasses.dataclass(frozen=True)
class Case:
    """Chain starts in ns after each conversion's count start edge. A bubble clears that tap of the
    signal conversion."""
    label: str
    clocks: int
    reset_ns: float
    signal_ns: float
    reset_phase: int = 0
    bubble: int = 0


def rows_from(chain, cases, after_reset=True):
    """Rows of the cases read in order, with the outputs that the model's CDS gives. The first row
    read after a reset is not valid. A row with a reset inside it is never read, so its read edge
    still shows the reset values."""
    reset_stops = model.stop(chain, [case.reset_ns for case in cases])
    signal_stops = model.stop(chain, [case.signal_ns for case in cases])
    signal_taps = signal_stops.taps.copy()
    for index, case in enumerate(cases):
        if case.bubble:
            signal_taps[index, case.bubble - 1] = False
    signal_stops = model.Stops(signal_stops.edge, signal_taps)
    dout, flag, over_range = model.cds(reset_stops, signal_stops)

    rows = []
    settled = not after_reset
    for index, case in enumerate(cases):
        reset = conversion(chain, reset_stops.edge[index], reset_stops.taps[index], case.reset_ns)
        if case.reset_phase:
            rows.append(Row(case.label, case.clocks, case.reset_phase, reset, NO_STOP, 0, 0, 0, 0))
            settled = False
            continue
        signal = conversion(chain, signal_stops.edge[index], signal_taps[index], case.signal_ns)
        rows.append(Row(case.label, case.clocks, 0, reset, signal, int(dout[index]), int(settled),
                        int(flag[index]), int(over_range[index])))
        settled = True
    return rows


# CASES

def tone_cases(chain, rows=TONE_ROWS, seed=TONE_SEED):
    """Rows spread over the 2.064 kHz tone, with comparator noise from a fixed seed."""
    column = model.Column(chain, ((0, TRIP_RST_NS, TRIP_SIG_NS), (model.FULL_CODE, TRIP_RST_NS, TRIP_SIG_NS)), NOISE_UV)
    _, levels = model.tone()
    picked = levels[::len(levels) // rows][:rows]
    reset, signal = model.starts(column, picked, rng=np.random.default_rng(seed))
    return [Case(f"tone_{index:02d}", ROW_CLOCKS, float(reset[index]), float(signal[index]))
            for index in range(rows)]


def edge_cases(chain):
    """Flips either side of the arm window of each clock, full chains, missing stops, both clamps,
    the first and last edges, a signal flip before its start edge, a bubble, a late row_sync, a reset
    inside a row and rows of 170 clocks after rows of 171."""
    clk, clkb = chain.arm_ns
    half = model.HALF_NS
    mid = MID_RESET_NS
    gap = GAP_ROW_CLOCKS
    return [
        Case("clk_outside_window", gap, mid, 24 * half - clk - OUTSIDE_NS),
        Case("clkb_outside_window", gap, mid, 25 * half - clkb - OUTSIDE_NS),
        Case("clk_inside_window", gap, mid, 40 * half - clk + OUTSIDE_NS),
        Case("clkb_inside_window", gap, mid, 41 * half - clkb + OUTSIDE_NS),
        Case("reset_full", gap, 8 * half - clk + OUTSIDE_NS, 500.3),
        Case("signal_no_stop", gap, mid, NO_FLIP_NS),
        Case("reset_no_stop", gap, NO_FLIP_NS, 500.3),
        Case("both_no_stop", gap, NO_FLIP_NS, NO_FLIP_NS),
        Case("signal_last_window", gap, mid, 129 * half - clkb + OUTSIDE_NS),
        Case("clamp_low", gap, 300.15, 200.2),
        Case("clamp_high", gap, 0.4, 129 * half - clkb - OUTSIDE_NS),
        Case("first_edges", gap, 0.4, 8.3),
        Case("first_clkb_edges", gap, 0.4, 0.9),
        Case("signal_before_start", gap, mid, EARLY_NS),
        Case("reset_last_clk_edge", gap, 128 * half - 1.83, 129 * half - 1.67),
        Case("last_clkb_edges", gap, 129 * half - 1.67, 129 * half - 0.83),
        Case("signal_last_clk_edge", gap, mid, 128 * half - 2.13),
        Case("bubble", gap, mid, 704.2, bubble=3),
        Case("late_row_sync", LATE_ROW_CLOCKS, mid, 333.3),
        Case("idle_after_row", IDLE_ROW_CLOCKS, mid, 611.1),
        Case("row_after_idle", GAP_ROW_CLOCKS, mid, 622.2),
        Case("reset_in_row", gap, mid, 444.4, reset_phase=ABORT_PHASE),
        Case("first_after_reset", gap, mid, 555.5),
        Case("short_row_1", ROW_CLOCKS, mid, 128 * half - 2.13),
        Case("short_row_2", ROW_CLOCKS, mid, 129 * half - 1.67),
        Case("short_row_3", ROW_CLOCKS, mid, NO_FLIP_NS),
    ]


def slow_stop_chain(chain):
    """The chain with qa and qb each set 0.5 ns before the CNT_CLK edge that samples it."""
    return dataclasses.replace(chain, stop_ns=(model.PERIOD_NS - 0.5, model.HALF_NS - 0.5))


def slow_stop_cases():
    return [Case("slow_stop_clk", GAP_ROW_CLOCKS, MID_RESET_NS, 410.3),
            Case("slow_stop_clkb", GAP_ROW_CLOCKS, 52.15, 404.3)]


def all_rows(chain=None):
    """Tone rows from power-up, the edge cases, then the slow stops, in the order they are read."""
    chain = chain or model.ideal_chain()
    rows = rows_from(chain, tone_cases(chain) + edge_cases(chain))
    return rows + rows_from(slow_stop_chain(chain), slow_stop_cases(), after_reset=False)


# FILE

def line(row):
    fields = [row.label, row.clocks, row.reset_phase]
    for item in (row.reset, row.signal):
        fields += [item.clock, item.edge, item.stop_ps, item.other_ps, f"{item.q:04x}", item.settle_ps]
    fields += [row.dout, row.valid, row.flag, row.over_range]
    return " ".join(str(field) for field in fields)


def write(rows, path):
    for row in rows:
        check(row)
    pathlib.Path(path).write_text("".join(line(row) + "\n" for row in rows))


def check(row):
    if not LABEL.match(row.label):
        raise VectorError(f"bad case label {row.label!r}")
    if not ROW_CLOCKS <= row.clocks <= MAX_ROW_CLOCKS:
        raise VectorError(f"{row.label}: a row of {row.clocks} clocks")
    if row.reset_phase and not 1 <= row.reset_phase <= min(RESET_PHASE_LIMIT, row.clocks - 4):
        raise VectorError(f"{row.label}: reset at phase {row.reset_phase}")
    for item in (row.reset, row.signal):
        if not 0 <= item.edge <= model.LAST_EDGE or not 0 <= item.q < 1 << model.TAPS:
            raise VectorError(f"{row.label}: stop edge {item.edge} or taps {item.q:#x} out of range")
        if item.edge == 0 and (item.stop_ps or item.other_ps or bool(item.q) != (item.settle_ps > 0)):
            raise VectorError(f"{row.label}: a stop time without a stop")
        limit = (model.HALF_NS if item.edge % 2 else model.PERIOD_NS) * PS_PER_NS
        if item.edge and not (0 < item.stop_ps < limit and 0 < item.other_ps < model.PERIOD_NS * PS_PER_NS):
            raise VectorError(f"{row.label}: stop {item.stop_ps} or {item.other_ps} ps after its edge")
        if item.edge and -item.settle_ps > item.edge * model.HALF_NS * PS_PER_NS:
            raise VectorError(f"{row.label}: taps settle before the count start edge")
    if not 0 <= row.dout <= model.FULL_CODE or {row.valid, row.flag, row.over_range} - {0, 1}:
        raise VectorError(f"{row.label}: expected outputs out of range")


def parse(text):
    """Rows from the text of a vectors file; a short, extra or garbled field fails."""
    rows = []
    for number, text_line in enumerate(text.splitlines(), 1):
        fields = text_line.split()
        if len(fields) != FIELDS:
            raise VectorError(f"line {number}: {len(fields)} fields, not {FIELDS}")
        try:
            conversions = [Conversion(int(fields[offset + 1]), int(fields[offset + 2]), int(fields[offset + 3]),
                                      int(fields[offset + 4], 16), int(fields[offset + 5])) for offset in (3, 9)]
            row = Row(fields[0], int(fields[1]), int(fields[2]), *conversions, *(int(field) for field in fields[15:]))
        except ValueError as failure:
            raise VectorError(f"line {number}: {failure}") from None
        for offset, item in zip((3, 9), conversions):
            if fields[offset] != item.clock or len(fields[offset + 4]) != 4:
                raise VectorError(f"line {number}: clock {fields[offset]} or taps {fields[offset + 4]} "
                                  f"do not fit edge {item.edge}")
        check(row)
        rows.append(row)
    if not rows:
        raise VectorError("the vectors file holds no rows")
    return rows


def read(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as failure:
        raise VectorError(f"cannot read vectors: {failure}") from None
    return parse(text)
