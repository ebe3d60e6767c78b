import math
import pathlib
import re

EVENTS_FILE = "cnt_clk_events.txt"  # read by the co-simulation wrapper's d_source
BUFFER_DELAY = 40e-12  # an sg13g2_buf_1 input buffer at tt, analog crossing to register clock
HORIZON = 10e-6  # longer than every testbench that holds the logic

SOURCE = re.compile(r"^Vclk\s+\S+\s+\S+\s+pulse\s*\((.*)\)\s*$", re.IGNORECASE | re.MULTILINE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)s?$", re.IGNORECASE)


class ClockError(RuntimeError):
    pass


def seconds(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ClockError(f"the clock source gives {text!r}, not a literal time")
    return float(match[1]) * SCALE[match[2].lower()]


def pulse(deck_text):
    """Timing of the deck's CNT_CLK source: (starts low, delay, rise, fall, width, period) in s.
    The levels may be expressions, the times must be literal."""
    found = SOURCE.findall(deck_text)
    if len(found) != 1:
        raise ClockError(f"the deck holds {len(found)} CNT_CLK pulse sources (Vclk), not one")
    fields = found[0].split()
    if len(fields) != 7:
        raise ClockError(f"the CNT_CLK pulse has {len(fields)} fields, not 7")
    first, second = fields[0], fields[1]
    if first == "0" and second != "0":
        starts_low = True
    elif second == "0" and first != "0":
        starts_low = False
    else:
        raise ClockError(f"the CNT_CLK pulse runs from {first} to {second}, not between 0 and a supply")
    delay, rise, fall, width, period = (seconds(field) for field in fields[2:])
    if min(rise, fall, width) < 0 or period <= rise + fall + width:
        raise ClockError("the CNT_CLK pulse's edges and width do not fit its period")
    return starts_low, delay, rise, fall, width, period


def crossings(deck_text, horizon=HORIZON):
    """Mid-supply crossings of the analog CNT_CLK source up to horizon, as (time, level after)."""
    starts_low, delay, rise, fall, width, period = pulse(deck_text)
    first_edge = delay + rise / 2
    second_edge = delay + rise + width + fall / 2
    events = []
    for cycle in range(math.ceil(horizon / period) + 1):
        offset = cycle * period
        events.append((offset + first_edge, 1 if starts_low else 0))
        events.append((offset + second_edge, 0 if starts_low else 1))
    return [(time, level) for time, level in events if time <= horizon], (0 if starts_low else 1)


def events(deck_text, delay=BUFFER_DELAY, horizon=HORIZON):
    """d_source lines for the registers' clock: the analog crossings moved by the buffer delay."""
    edges, initial = crossings(deck_text, horizon)
    lines = [f"0 {initial}s"]
    lines += [f"{time + delay:.6e} {level}s" for time, level in edges]
    return "\n".join(lines) + "\n"


def prepare(folder, deck_text):
    """Writes the clock events beside a deck whose logic reads them. Returns the file, or None for
    a deck without the co-simulated logic."""
    if EVENTS_FILE not in deck_text:
        return None
    path = pathlib.Path(folder) / EVENTS_FILE
    path.write_text(events(deck_text))
    return path
