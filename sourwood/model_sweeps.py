# =============================================================================
# model_sweeps.py  --  sensor, trim-code and temperature sweeps on the model
# =============================================================================

import argparse
import os

from sourwood.measure import read_wrdata
from sourwood.model import (LEVELS, POINTS, ModelError, fill, model_netlists, pole_error_pct,
                            pole_hz, printed, simulate, trim_alters, trim_block, vcii_parameters)
from sourwood.post import command_bench

VCM        = 0.6
R_REF      = 800e3
LIMIT_PCT  = 4.0      # gain error after trim
LIMIT_MV   = 12.0     # deviation after trim

# Sensor values from 400 kOhm to 25.6 MOhm, four to an octave
SENSORS = [400e3 * 2 ** (k / 4) for k in range(25)]

# Die temperatures of the held-code sweep
TEMPERATURES = [-20, -5, 10, 25, 40, 55, 70, 85]


# -----------------------------------------------------------------------------
# Sweep points
# -----------------------------------------------------------------------------

def level_for(sensor):
    """Parameter set for a sensor value: the one whose Z level lies nearer."""
    z = VCM - 0.3 * R_REF / sensor
    middle = (LEVELS["800k"] + LEVELS["3200k"]) / 2
    return "800k" if z < middle else "3200k"


def point_lines(tag, alters, ac=True):
    """Control lines of one sweep point: its alters, an operating point and AC."""
    lines = list(alters) + ["op", f'echo "{tag}_vout = $&v(vout)"', f'echo "{tag}_exc = $&v(exc)"']
    if ac:
        lines += ["ac dec 100 100 1meg", f"wrdata {tag}_ac v(vout) v(exc)"]
    return lines


def point_result(run_dir, log, tag, ac=True):
    """(vout, excitation, pole in Hz or None) of one sweep point."""
    vout = printed(log, f"{tag}_vout")
    excitation = printed(log, f"{tag}_exc") - VCM
    pole = None
    if ac:
        freq, (out, exc) = read_wrdata(os.path.join(run_dir, f"{tag}_ac"), 2, complex_values=True)
        pole = pole_hz(freq, out / exc)
    return vout, excitation, pole


def gain_error_pct(vout, excitation):
    return 100 * (abs(vout - VCM) / excitation - 1)


def deviation_mv(vout, excitation, sensor):
    """Signed deviation of |Vo - vcm| from (Rref/R1) * Vexc."""
    return 1000 * (abs(vout - VCM) - excitation * R_REF / sensor)


def range_low(rows):
    """Lowest sensor value, going down from Rref, whose deviation stays within the limit.

    rows are (sensor, deviation_mv) in any order.
    """
    below = sorted((row for row in rows if row[0] <= R_REF * (1 + 1e-9)), reverse=True)
    if not below or abs(below[0][1]) > LIMIT_MV:
        raise ModelError("the output misses the deviation limit at the reference value")
    lowest = below[0][0]
    for sensor, deviation in below:
        if abs(deviation) > LIMIT_MV:
            break
        lowest = sensor
    return lowest


def held_window(rows, search_temperature):
    """Temperature change from the search at which the held code first leaves the limit.

    rows are (temperature, gain_error_pct) of the held code in any order.
    Crossings of the limit are interpolated between sweep points. Returns
    (window in K, True) for the crossing nearest the search temperature, or
    (distance to the nearer sweep end, False) when there is none.
    """
    rows = sorted(rows)
    if len(rows) < 2 or not rows[0][0] <= search_temperature <= rows[-1][0]:
        raise ModelError("the search temperature lies outside the sweep")
    crossings = []
    for (t0, e0), (t1, e1) in zip(rows, rows[1:]):
        for edge in (LIMIT_PCT, -LIMIT_PCT):
            if (e0 - edge) * (e1 - edge) < 0:
                crossings.append(t0 + (edge - e0) / (e1 - e0) * (t1 - t0))
    if crossings:
        return min(abs(t - search_temperature) for t in crossings), True
    ends = [d for d in (search_temperature - rows[0][0], rows[-1][0] - search_temperature) if d > 0]
    return min(ends), False


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="sourwood.model_sweeps")
    parser.add_argument("--vcii", default="benches/model_vcii.sp", help="VCII-alone probe deck")
    parser.add_argument("--channel", default="benches/model_channel.sp", help="channel AC template")
    parser.add_argument("--sweep", default="benches/model_sweep.sp", help="sweep point template")
    parser.add_argument("--osdi", default="build/model/vcii.osdi", help="compiled model")
    args = parser.parse_args()

    def figures():
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        osdi = os.path.abspath(args.osdi)
        if not os.path.exists(osdi):
            raise ModelError(f"{args.osdi} is missing; run make model")
        texts = {}
        for name in ("vcii", "channel", "sweep"):
            with open(getattr(args, name)) as file:
                texts[name] = file.read()
        with open(netlist_path) as file:
            netlist = file.read()

        # parameters from the VCII alone
        params = vcii_parameters(run_dir, header, netlist_path, texts["vcii"])
        netlists = model_netlists(run_dir, netlist, params, osdi)

        # held state from the transistor channel's DC trim search
        log = simulate(run_dir, "transistor_channel", fill(texts["channel"], header, netlist_path, {
            "TRIM": ".include benches/dc_search.inc", "SENSORS": "800k"}))
        code = int(printed(log, "code"))
        half = int(printed(log, "half_inserted"))

        def run(name, level, trim, lines, temp=temperature):
            return simulate(run_dir, name, fill(texts["sweep"], header, netlists[level], {
                "TEMP": f"{temp:g}", "TRIM": trim, "RUNS": "\n".join(lines)}))

        source = (f"# Generated by python3 -m sourwood.model_sweeps at {corner}: model channel "
                  f"(Verilog-A VCII with parameters from the VCII alone at {corner}, "
                  f"other cells as simulated), held code {code}, half {half}")

        # sensor sweep
        sensor_rows = []
        for level in POINTS:
            chosen = [(k, sensor) for k, sensor in enumerate(SENSORS) if level_for(sensor) == level]
            lines = []
            for k, sensor in chosen:
                lines += point_lines(f"sensor{k}", [f"alter rsens = {sensor:.6g}"])
            log = run(f"sweep_sensor_{level}", level, trim_block(code, half), lines)
            for k, sensor in chosen:
                vout, excitation, pole = point_result(run_dir, log, f"sensor{k}")
                sensor_rows.append((sensor, vout, deviation_mv(vout, excitation, sensor), pole, level))
        sensor_rows.sort()
        with open(os.path.join(run_dir, "model_sensor.txt"), "w") as file:
            file.write(source + "\n")
            file.write(f"{'r1_kohm':>10} {'vout_v':>10} {'deviation_mv':>13} {'pole_khz':>9} params\n")
            for sensor, vout, deviation, pole, level in sensor_rows:
                file.write(f"{sensor / 1e3:10.1f} {vout:10.5f} {deviation:13.3f} {pole / 1e3:9.3f} {level}\n")

        # trim-code sweep at 800 kOhm
        lines = []
        for step in (0, 1):
            for value in range(32):
                lines += point_lines(f"code{value}h{step}", trim_alters(value, step))
        log = run("sweep_codes", "800k", trim_block(code, half), lines)
        code_rows = []
        for step in (0, 1):
            for value in range(32):
                vout, excitation, pole = point_result(run_dir, log, f"code{value}h{step}")
                code_rows.append((value, step, vout, gain_error_pct(vout, excitation), pole))
        with open(os.path.join(run_dir, "model_codes.txt"), "w") as file:
            file.write(source + "\n")
            file.write(f"{'code':>4} {'half':>4} {'vout_v':>10} {'rf_over_r1':>10} {'pole_khz':>9}\n")
            for value, step, vout, error, pole in code_rows:
                file.write(f"{value:4d} {step:4d} {vout:10.5f} {1 + error / 100:10.5f} {pole / 1e3:9.3f}\n")

        # held code against temperature: the model's own search at the corner
        # temperature sets the held state, so the window holds the drift alone
        log = run("search_model", "800k", ".include benches/dc_search.inc", [], temperature)
        held_code = int(printed(log, "code"))
        held_half = int(printed(log, "half_inserted"))
        temperature_rows = []
        for temp in sorted(set(TEMPERATURES) | {temperature}):
            lines = point_lines("held", trim_alters(held_code, held_half), ac=False)
            log = run(f"sweep_temperature_{temp:+g}", "800k", ".include benches/dc_search.inc",
                      lines, temp)
            vout, excitation, _ = point_result(run_dir, log, "held", ac=False)
            searched_error = gain_error_pct(printed(log, "vout_dc"), excitation)
            temperature_rows.append((temp, int(printed(log, "code")), searched_error,
                                     gain_error_pct(vout, excitation)))
        with open(os.path.join(run_dir, "model_temperature.txt"), "w") as file:
            file.write(f"# Generated by python3 -m sourwood.model_sweeps at {corner}: model channel "
                       f"(Verilog-A VCII with parameters from the VCII alone at {corner}, other cells "
                       f"as simulated, VCII parameters held at {temperature:g} C), held code "
                       f"{held_code}, half {held_half} from the model's search at {temperature:g} C\n")
            file.write(f"{'temp_c':>6} {'searched_code':>13} {'searched_error_pct':>18} "
                       f"{'held_error_pct':>14}\n")
            for temp, searched, searched_error, held_error in temperature_rows:
                file.write(f"{temp:6g} {searched:13d} {searched_error:18.3f} {held_error:14.3f}\n")

        # transistor channel at both ends of the code sweep, against the model
        ends = {value: f"code{value}h0" for value in (0, 31)}
        lines = []
        for value, tag in ends.items():
            lines += point_lines(tag, trim_alters(value, 0))
        log = simulate(run_dir, "transistor_ends", fill(texts["sweep"], header, netlist_path, {
            "TEMP": f"{temperature:g}", "TRIM": trim_block(code, half), "RUNS": "\n".join(lines)}))
        end_errors = {}
        for value, tag in ends.items():
            _, _, transistor_pole = point_result(run_dir, log, tag)
            model_pole = [row[4] for row in code_rows if row[0] == value and row[1] == 0][0]
            end_errors[value] = pole_error_pct(model_pole, transistor_pole)

        # figures
        window, crossed = held_window([(row[0], row[3]) for row in temperature_rows], temperature)
        poles = [row[4] for row in code_rows]
        yield "code", code
        yield "half", half
        yield "sensor_range_low_kohm", range_low([(row[0], row[2]) for row in sensor_rows]) / 1e3
        yield "sensor_deviation_max_mv", max(abs(row[2]) for row in sensor_rows
                                             if R_REF <= row[0] <= 4 * R_REF * (1 + 1e-9))
        yield "code_pole_min_khz", min(poles) / 1e3
        yield "code_pole_max_khz", max(poles) / 1e3
        yield "code0_pole_error_pct", end_errors[0]
        yield "code31_pole_error_pct", end_errors[31]
        yield "held_code", held_code
        yield "held_half", held_half
        yield "held_code_window_k", window
        yield "held_code_window_crossed", 1 if crossed else 0

    command_bench("sourwood.model_sweeps", figures)


if __name__ == "__main__":
    main()
