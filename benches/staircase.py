import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model  # noqa: E402

column_model = model.column_model
edge = model.edge
simulation = model.simulation

ROOT = simulation.ROOT
WINDOW_STEPS = 7  # at most, bracket under 5 ps


def transistor_row(folder):
    """The column testbench's row at this level and corner, with its own trim, as CI runs it."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches/trim.py"), "benches/column.sp"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    (folder / "row.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise simulation.SimulationError(f"the column row failed, see {folder / 'row.out'}")
    return simulation.figures(result.stdout)


ARM_ENDS = ((0, 0), (0, 1), (1, 0), (1, 1))  # low or high end of the CNT_CLK and CNT_CLKb brackets


def column_at(trips, stops, ends):
    """A noiseless column with each arm window at one end of its bracket so far."""
    moved = {name: dict(found, arm_ns=found["arm_bracket_ns"][end])
             for (name, found), end in zip(sorted(stops.items()), ends)}
    return column_model.column_from(model.parameters(trips, moved, 0.0))


def model_code(column, level):
    return int(column_model.convert(column, float(level))[0])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = round(float(os.environ["SIGNOFF_LEVEL"]))

    try:
        row = transistor_row(folder / "row")
        code_row = simulation.figure(row, "code_lsb")
        vctrl = simulation.figure(row, "vctrl_v")
        if code_row is None or vctrl is None:
            raise simulation.SimulationError("the column row printed no code or vctrl")
        before = simulation.simulations_cpu_seconds()
        trips = {level: model.front_end(folder / "blocks", header, netlist, vctrl, level)}

        def decided(stops):
            codes = {model_code(column_at(trips, stops, ends), level) for ends in ARM_ENDS}
            return len(codes) == 1

        stops = model.stop_generator(folder / "blocks", header, netlist, vctrl, vdd, WINDOW_STEPS, edge.WINDOW_RANGE,
                                     decided)
        column = column_model.column_from(model.parameters(trips, stops, 0.0))
        code = model_code(column, level)
        blocks_cpu = simulation.simulations_cpu_seconds() - before
    except (simulation.SimulationError, column_model.ParameterError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print("bench: column row on transistors beside the noiseless error model from its own block runs")
    print(f"vctrl_v = {vctrl:.6f}")
    print(f"code_lsb_transistors = {int(code_row)}")
    print(f"code_lsb_model = {code}")
    print(f"agreement_lsb = {abs(code - int(code_row))}")
    for name in ("clk", "clkb"):
        low, high = stops[name]["arm_bracket_ns"]
        print(f"arm_window_low_ps_{name} = {low * 1e3:.1f}")
        print(f"arm_window_high_ps_{name} = {high * 1e3:.1f}")
        print(f"delta_ps_{name} = {stops[name]['delta_ns'] * 1e3:.1f}")
    print(f"trip_delay_ns_rst = {trips[level]['trip_rst_ns']:.3f}")
    print(f"trip_delay_ns_sig = {trips[level]['trip_sig_ns']:.3f}")
    for name in ("trip_delay_rst_ns", "trip_delay_sig_ns", "d_rst", "d_sig"):
        if name in row and row[name] is not None:
            print(f"row_{name} = {row[name]:.3f}")
    print(f"model_blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"bench_cpu_s = {simulation.bench_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
