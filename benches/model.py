import concurrent.futures
import json
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import column_model  # noqa: E402
import edge  # noqa: E402
import edge_sweep  # noqa: E402
import measure  # noqa: E402
import simulation  # noqa: E402
import trim  # noqa: E402

ROOT = simulation.ROOT
TRIP_LEVELS = (0, 1024, 2047)  # bottom, middle and top of the tone
WINDOW_RANGE = (50e-12, 7.5e-9)  # arm window search, s, most of a half period
WINDOW_WIDTH = 8e-12  # widest bracket, s
WINDOW_STEPS = 11  # at most, ten halvings above a missed first aim
# The first run aims at the fourth bisection point of the range (516 ps), above the window at every
# corner. A catch there stands for the three runs above it, and a miss moves the bisection above it.
WINDOW_FIRST_AIM = WINDOW_RANGE[0] + (WINDOW_RANGE[1] - WINDOW_RANGE[0]) / 16
CHAIN_RECORD = ROOT / "doc/records/chain_mismatch.md"
SPREAD_SEED = 1
NOISE_SEED = 1
CROSSINGS = re.compile(r"^crossings\s+(.*)$", re.MULTILINE)
TAP_LINE = re.compile(r"^tap\s+(.*)$", re.MULTILINE)


# BLOCK RUNS

def front_end(folder, header, netlist, vctrl, level):
    """Ramp crossing to comparator output and to chain start, and the tap times after the chain
    input, for the reset conversion and the signal conversion at one level of a shortened row."""
    deck = simulation.assemble("Front-end delays", header, netlist, simulation.deck_body(ROOT / "benches/trip.sp"),
                         {"vctrl_set": f"{vctrl:.6f}", "level": level})
    return crossing_delays(simulation.simulate(folder, f"trip{level}", deck))


def _floats(text, count, what):
    try:
        values = [float(value) for value in text.split()]
    except ValueError:
        raise simulation.SimulationError(f"garbled {what} line: {text}") from None
    if len(values) != count:
        raise simulation.SimulationError(f"garbled {what} line: {text}")
    return values


def crossing_delays(log):
    """Delays of both conversions from a front-end log, which gives the comparator output, the chain
    start and the chain input (the replica's stop route) after each ramp crossing, and each tap after
    the chain input, in s. Tap times are averaged over the two conversions. Times in ns."""
    crossings = {}
    for line in CROSSINGS.findall(log):
        conversion, out, start, chain_input = _floats(line, 4, "crossing")
        crossings[int(conversion)] = (out, start, chain_input)
    taps = {}
    for line in TAP_LINE.findall(log):
        conversion, tap, time = _floats(line, 3, "tap")
        taps[(int(conversion), int(tap))] = time
    if sorted(crossings) != [0, 1] or len(taps) != 2 * column_model.TAPS:
        raise simulation.SimulationError("the front-end run did not print both conversions' crossings and taps")
    found = {}
    for conversion, name in ((0, "rst"), (1, "sig")):
        out, start, chain_input = crossings[conversion]
        if min(out, start, chain_input) <= 0:
            raise simulation.SimulationError(f"the {name} conversion of the front-end run never reached the chain")
        # start can cross before out on a slow comparator edge, since the down-shifter's input
        # inverter switches below mid-supply.
        if not start < chain_input:
            raise simulation.SimulationError(f"front-end crossings of the {name} conversion out of order")
        found[f"comparator_{name}_ns"] = out * 1e9
        found[f"trip_{name}_ns"] = start * 1e9
        for tap in range(1, column_model.TAPS + 1):
            if taps[(conversion, tap)] <= 0:
                raise simulation.SimulationError(f"tap {tap} never rose in the {name} conversion")
    found["taps_ns"] = [sum(taps[(conversion, tap)] for conversion in (0, 1)) / 2 * 1e9
                        for tap in range(1, column_model.TAPS + 1)]
    return found


def stop_generator(folder, header, netlist, vctrl, vdd, steps, window_range, decided, first_aim=None):
    """Arm window, delta and stop delay for each clock, from short conversions near each edge. The arm
    window is bisected inside window_range ahead of both kinds of edge at once, for at most the given
    count of steps, until decided(stops) says that the rest of the bracket cannot change what is asked.
    The first step aims at first_aim when given, and at the middle of the range otherwise."""
    placed = edge.placement(folder, header, netlist, vctrl, vdd)
    by_stop = {found["stop_edge"]: found for found in placed.values()}
    if set(by_stop) != {"clk", "clkb"}:
        raise simulation.SimulationError("the placement run did not stop once on each clock")
    tried = {target: [] for target in edge.TARGETS}

    def brackets():
        return {target: edge.bracket(tried[target], *window_range) for target in edge.TARGETS}

    def stops():
        return {name: {"arm_ns": (low + high) / 2 * 1e9, "arm_bracket_ns": (low * 1e9, high * 1e9),
                       "delta_ns": by_stop[name]["delta"] * 1e9, "stop_ns": by_stop[name]["stop_delay"] * 1e9}
                for name, (low, high) in brackets().items()}

    for step in range(steps):
        if decided(stops()):
            break
        aims = {target: (low + high) / 2 for target, (low, high) in brackets().items()}
        if step == 0 and first_aim is not None:
            aims = dict.fromkeys(aims, first_aim)
        flips = [edge_sweep.aimed(index, target, aims[target], placed) for index, target in enumerate(edge.TARGETS)]
        readings = edge.timing_run(folder, f"window{step + 1}", header, netlist, vctrl, vdd, flips)
        for (target, _), found in zip(flips, readings):
            tried[target].append((found["lead"], found["caught"]))
    return stops()


def narrow(stops, width=WINDOW_WIDTH):
    """Whether every arm window bracket is narrower than width, in s."""
    return all(high - low < width * 1e9 for low, high in (found["arm_bracket_ns"] for found in stops.values()))


def proven(stops, window_range=WINDOW_RANGE, width=WINDOW_WIDTH):
    """Fails unless every arm window lies between a missed and a caught flip, narrower than width."""
    if set(stops) != set(edge.TARGETS):
        raise simulation.SimulationError("the arm window search did not give both edges")
    for name, found in stops.items():
        low, high = found["arm_bracket_ns"]
        if low < window_range[0] * 1e9 + 1e-6 or high > window_range[1] * 1e9 - 1e-6:
            raise simulation.SimulationError(f"the arm window of the {name} edge lies outside the searched range")
        if not high - low < width * 1e9:
            raise simulation.SimulationError(f"the arm window bracket of the {name} edge is {(high - low) * 1e3:.1f} ps "
                                       f"wide after the last step")


def comparator_noise(folder, header, netlist):
    deck = simulation.assemble("Comparator noise", header, netlist, simulation.deck_body(ROOT / "benches/noise.sp"), {})
    simulation.simulate(folder, "noise", deck)
    return dict(measure.noise_run(folder))["input_noise_uv"]


def parameters(trips, stops, noise_uv):
    """The model's parameter dictionary from the block runs. The tap times are the mean over the
    front-end runs."""
    taps = [sum(trip["taps_ns"][tap] for trip in trips.values()) / len(trips) for tap in range(column_model.TAPS)]
    return {"taps_ns": taps,
            "arm_ns": [stops["clk"]["arm_ns"], stops["clkb"]["arm_ns"]],
            "delta_ns": [stops["clk"]["delta_ns"], stops["clkb"]["delta_ns"]],
            "stop_ns": [stops["clk"]["stop_ns"], stops["clkb"]["stop_ns"]],
            "trip_ns": [[level, trip["trip_rst_ns"], trip["trip_sig_ns"]] for level, trip in sorted(trips.items())],
            "noise_uv": noise_uv}


def block_runs(folder, header, netlist, vctrl, vdd):
    """Front-end runs at the tone's three levels and the proven arm window search, at the trimmed
    vctrl. The model testbench and the staircase build their columns from these alike."""
    # The two sets take about equal CPU and share nothing but vctrl, so they run side by side, each
    # in a folder of its own. The faults rerun this testbench after every other run of the CI.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        trips = pool.submit(lambda: {level: front_end(folder, header, netlist, vctrl, level) for level in TRIP_LEVELS})
        stops = pool.submit(stop_generator, folder / "stop_generator", header, netlist, vctrl, vdd, WINDOW_STEPS,
                            WINDOW_RANGE, narrow, WINDOW_FIRST_AIM)
        trips, stops = trips.result(), stops.result()
    proven(stops)
    return trips, stops


def print_blocks(values, trips):
    print(f"tap1_ns = {values['taps_ns'][0]:.4f}")
    print(f"tap16_ns = {values['taps_ns'][-1]:.4f}")
    for name, index in (("clk", 0), ("clkb", 1)):
        print(f"arm_window_ps_{name} = {values['arm_ns'][index] * 1e3:.1f}")
        print(f"delta_ps_{name} = {values['delta_ns'][index] * 1e3:.1f}")
        print(f"stop_delay_ps_{name} = {values['stop_ns'][index] * 1e3:.1f}")
    for level, trip in sorted(trips.items()):
        for name in ("rst", "sig"):
            print(f"comparator_delay_ns_{name}_{level} = {trip[f'comparator_{name}_ns']:.3f}")
            print(f"trip_delay_ns_{name}_{level} = {trip[f'trip_{name}_ns']:.3f}")


# FIGURES OF THE TONE AND RAMP

def model_figures(column, stage_sigma_ns):
    """SNDR at the block runs' reset position and its lowest over eight positions, with the chain's
    own tap times and one drawn column of stage mismatch, and the linearity of that column."""
    drawn = column_model.with_stage_spread(column, stage_sigma_ns, SPREAD_SEED)
    tone, codes = column_model.tone_figures(drawn, NOISE_SEED)
    inl, dnl = column_model.linearity(drawn)
    nominal, _ = column_model.tone_figures(column, NOISE_SEED)
    return {"sndr_db": tone["sndr_db"], "sndr_worst_reset_db": column_model.worst_reset_sndr(drawn, NOISE_SEED),
            "enob": tone["enob"], "sfdr_db": tone["sfdr_db"], "sndr_nominal_chain_db": nominal["sndr_db"],
            "inl_lsb": float(abs(inl).max()), "dnl_lsb": float(abs(dnl).max()),
            "reset_position": column_model.reset_position(column)}, codes, inl, dnl, drawn


def main():
    folder, header, netlist = simulation.bench_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        vctrl, span = trim.trim(folder / "trim", header, netlist)
        trim_cpu = simulation.simulations_cpu_seconds()
        trips, stops = block_runs(folder / "blocks", header, netlist, vctrl, vdd)
        noise = comparator_noise(folder / "blocks", header, netlist)
        blocks_cpu = simulation.simulations_cpu_seconds() - trim_cpu
        values = parameters(trips, stops, noise)
        (folder / "parameters.json").write_text(json.dumps(values, indent=1))
        column = column_model.column_from(values)
        stage_sigma = column_model.stage_sigma_from_record(CHAIN_RECORD)
        figures, codes, inl, dnl, drawn = model_figures(column, stage_sigma)
    except (simulation.SimulationError, measure.MeasurementError, column_model.ParameterError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "vctrl_v": vctrl, "stage_sigma_ns": stage_sigma,
              "drawn_taps_ns": list(drawn.chain.taps_ns), "codes": codes.tolist(), "inl": inl.tolist(),
              "dnl": dnl.tolist(), "figures": figures}
    (folder / "model.json").write_text(json.dumps(record))

    print("bench: error model fed by block runs at this corner (trim, front end with chain, stop generator, .noise)")
    print(f"vctrl_v = {vctrl:.6f}")
    print(f"trim_span_ns = {span:.4f}")
    print_blocks(values, trips)
    print(f"input_noise_uv = {noise:.2f}")
    print(f"stage_sigma_ps = {stage_sigma * 1e3:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"trim_cpu_s = {trim_cpu:.1f}")
    print(f"model_blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"bench_cpu_s = {simulation.bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
