# =============================================================================
# model.py  --  VCII model parameters and the model channel's pole
# =============================================================================

import argparse
import math
import os
import re
import subprocess

import numpy as np

from sourwood.measure import read_wrdata
from sourwood.post import command_bench

# Resistances and low-frequency gains are read at F_LOW, reactances at the
# filter pole, where they move it.
F_LOW  = 10.0
F_POLE = 10e3

# Shortfall of the X sink that marks its compliance
I_KNEE = 10e-9

# Bench load at Z (benches/model_vcii.sp)
R_LOAD = 800e3
C_LOAD = 2e-12

# Operating points, their sensor values and the X level at which
# benches/model_vcii.sp holds X for them
POINTS = {"800k": "800k", "3200k": "3.2meg"}
LEVELS = {"800k": 0.30, "3200k": 0.525}

OSDI_MODULE = "vcii_va"


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Small-signal parameters
# -----------------------------------------------------------------------------

def value_at(freq, values, f):
    """Complex value at frequency f, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ModelError("frequencies must be positive and rising")
    if not freq[0] * (1 - 1e-9) <= f <= freq[-1] * (1 + 1e-9):
        raise ModelError(f"{f:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    logf = np.log(freq)
    target = math.log(min(max(f, freq[0]), freq[-1]))
    return complex(np.interp(target, logf, values.real), np.interp(target, logf, values.imag))


def series_fit(freq, impedance):
    """(r, L) of r + jwL: r from the real part at F_LOW, L from the reactance at F_POLE."""
    low = value_at(freq, impedance, F_LOW)
    pole = value_at(freq, impedance, F_POLE)
    return low.real, pole.imag / (2 * math.pi * F_POLE)


def shunt_fit(freq, admittance):
    """(r, C) of 1/r + jwC: r from the conductance at F_LOW, C from the susceptance at F_POLE."""
    low = value_at(freq, admittance, F_LOW)
    pole = value_at(freq, admittance, F_POLE)
    if low.real <= 0:
        raise ModelError(f"conductance at {F_LOW:g} Hz is {low.real:g} S, not positive")
    return 1 / low.real, pole.imag / (2 * math.pi * F_POLE)


def roll_off(freq, transfer):
    """(tz, t1, t2) of (1 + s*tz) / (1 + s*t1 + (s*t2)^2), matched at F_POLE.

    The transfer is taken relative to its value at F_LOW. A transfer that
    peaks gets complex poles and no zero (tz = 0), and one that falls faster
    than its phase lag gives gets one pole and a zero (t2 = 0), so both stay
    stable in a transient.
    """
    relative = value_at(freq, transfer, F_POLE) / value_at(freq, transfer, F_LOW)
    inverse = 1 / relative
    omega = 2 * math.pi * F_POLE
    if inverse.imag <= 0:
        raise ModelError(f"the transfer does not lag at {F_POLE:g} Hz, which the model cannot take")
    if inverse.real <= 1:
        return 0.0, inverse.imag / omega, math.sqrt(1 - inverse.real) / omega
    # (1 + jw t1) = inverse * (1 + jw tz), real and imaginary parts
    tz = (inverse.real - 1) / (omega * inverse.imag)
    t1 = inverse.imag / omega + inverse.real * tz
    return tz, t1, 0.0


def compliance_fit(v_x, i_x, v_op, r_x):
    """(x_low, v_knee, r_x) of the X sink's compliance from a DC sweep of X.

    i_x is the current into X with no current into Y. The shortfall is the
    current below the line through the operating point v_op with slope
    1/r_x. x_low is the X level, below v_op, where the shortfall reaches
    I_KNEE, and v_knee is the voltage over which it grows e-fold, from the
    level where it reaches 10 I_KNEE. The returned r_x leaves out the slope
    of that exponential at v_op, which the model adds back itself, and the
    line takes the returned r_x.
    """
    v_x = np.asarray(v_x, dtype=float)
    i_x = np.asarray(i_x, dtype=float)
    if v_x.size < 3 or np.any(np.diff(v_x) <= 0):
        raise ModelError("the X sweep must rise")
    if not v_x[0] < v_op < v_x[-1]:
        raise ModelError(f"the X sweep does not hold the operating point {v_op:g} V")
    current_op = np.interp(v_op, v_x, i_x)

    def level(shortfall, current):
        below = np.nonzero((v_x < v_op) & (shortfall >= current))[0]
        if below.size == 0:
            raise ModelError(f"the X sink never falls {current * 1e9:g} nA short in the sweep")
        k = below[-1]
        if shortfall[k + 1] >= current:
            raise ModelError("the X sink shortfall does not rise toward low X")
        fraction = (current - shortfall[k + 1]) / (shortfall[k] - shortfall[k + 1])
        return v_x[k + 1] + fraction * (v_x[k] - v_x[k + 1])

    # The line's slope leaves out the tail, so the fit is repeated with the
    # slope that it gives; four passes settle it to well under 0.1 mV.
    conductance = 1 / r_x
    for _ in range(4):
        shortfall = current_op + (v_x - v_op) * conductance - i_x
        x_low = level(shortfall, I_KNEE)
        v_knee = (x_low - level(shortfall, 10 * I_KNEE)) / math.log(10)
        if v_knee <= 0:
            raise ModelError("the X sink shortfall does not grow toward low X")
        conductance = 1 / r_x - I_KNEE / v_knee * math.exp((x_low - v_op) / v_knee)
        if conductance <= 0:
            raise ModelError("the compliance tail takes all of the X conductance")
    return x_low, v_knee, 1 / conductance


def terminal_responses(y_run, x_run, z_run, r_load=R_LOAD, c_load=C_LOAD):
    """Frequency responses of the VCII terminals from the three probe runs.

    Each run is (freq, vectors) as written by benches/model_vcii.sp, with a
    unit AC source: a current into Y (v_y, i_force, v_x), a voltage at X
    (v_x, v_z, i_force) and a current into Z (v_z, v_x). i_force is the
    current into the source that holds X, so the current into X is its
    negative. Returns z_y, beta, y_x, alpha and z_z as arrays over freq, solved
    from the model's own terminal equations:

        V_y = z_y * I_y
        I_x = beta * I_y + y_x * V_x
        V_z = alpha * V_x + z_z * I_z
    """
    freq = np.asarray(y_run[0], dtype=float)
    for run in (x_run, z_run):
        if len(run[0]) != len(freq) or not np.allclose(run[0], freq, rtol=1e-9):
            raise ModelError("the probe runs have different frequencies")
    v_y1, i_force1, v_x1 = y_run[1]
    v_x2, v_z2, i_force2 = x_run[1]
    v_z3, v_x3 = z_run[1]

    z_y = v_y1
    if np.any(np.abs(v_x2) == 0):
        raise ModelError("the X drive run holds no voltage at X")
    y_x = -i_force2 / v_x2
    beta = -i_force1 - y_x * v_x1

    # Z: two runs, unknowns alpha and z_z at each frequency
    y_load = 1 / r_load + 2j * math.pi * freq * c_load
    i_z2 = -y_load * v_z2
    i_z3 = 1 - y_load * v_z3
    determinant = v_x2 * i_z3 - v_x3 * i_z2
    if np.any(np.abs(determinant) == 0):
        raise ModelError("the X and Z runs do not separate alpha from z_z")
    alpha = (v_z2 * i_z3 - v_z3 * i_z2) / determinant
    z_z = (v_x2 * v_z3 - v_x3 * v_z2) / determinant
    return freq, {"z_y": z_y, "beta": beta, "y_x": y_x, "alpha": alpha, "z_z": z_z}


def parameters(y_run, x_run, z_run, range_run, v_op, r_load=R_LOAD, c_load=C_LOAD):
    """Model parameters in SI units from the three probe runs and the X sweep.

    range_run is (sweep, [v_x, v_z, i_force]) of the DC sweep of X, and v_op
    the X level of the probe runs.

    alpha and beta are the real parts at F_LOW. r_y, r_z and the conductance
    1/r_x are real parts at F_LOW. L_y and L_z are the reactances of Y and Z
    at F_POLE over 2 pi F_POLE, and C_x the susceptance of X at F_POLE over
    2 pi F_POLE.
    """
    freq, response = terminal_responses(y_run, x_run, z_run, r_load, c_load)
    r_y, l_y = series_fit(freq, response["z_y"])
    r_x, c_x = shunt_fit(freq, response["y_x"])
    v_x, _, i_force = range_run[1]
    x_low, v_knee, r_x = compliance_fit(v_x, -np.asarray(i_force), v_op, r_x)
    r_z, l_z = series_fit(freq, response["z_z"])
    tz_alpha, t1_alpha, t2_alpha = roll_off(freq, response["alpha"])
    tz_beta, t1_beta, t2_beta = roll_off(freq, response["beta"])
    return {
        "alpha": value_at(freq, response["alpha"], F_LOW).real,
        "beta": value_at(freq, response["beta"], F_LOW).real,
        "r_y": r_y,
        "L_y": l_y,
        "r_x": r_x,
        "C_x": c_x,
        "r_z": r_z,
        "L_z": l_z,
        "x_low": x_low,
        "v_knee": v_knee,
        "tz_alpha": tz_alpha,
        "t1_alpha": t1_alpha,
        "t2_alpha": t2_alpha,
        "tz_beta": tz_beta,
        "t1_beta": t1_beta,
        "t2_beta": t2_beta,
    }


# -----------------------------------------------------------------------------
# Pole
# -----------------------------------------------------------------------------

def pole_hz(freq, gain):
    """-3 dB frequency against the gain at the lowest frequency, first falling crossing."""
    freq = np.asarray(freq, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(gain, dtype=complex)))
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ModelError("frequencies must be rising")
    relative = level - level[0]
    below = np.nonzero(relative <= -3)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the response never falls 3 dB inside the sweep")
    k = below[0]
    fraction = (-3 - relative[k - 1]) / (relative[k] - relative[k - 1])
    return float(np.exp(np.log(freq[k - 1]) + fraction * (np.log(freq[k]) - np.log(freq[k - 1]))))


def pole_error_pct(model_hz, transistor_hz):
    """Signed error of the model pole against the transistor pole."""
    if transistor_hz <= 0:
        raise ModelError("the transistor pole is not positive")
    return 100 * (model_hz - transistor_hz) / transistor_hz


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def replace_subckt(netlist, name, replacement):
    """The netlist with the one definition of subcircuit name replaced."""
    lines = netlist.splitlines()
    start = [k for k, line in enumerate(lines)
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"
             and line.split()[1] == name]
    if len(start) != 1:
        raise ModelError(f"the netlist holds {len(start)} definitions of subcircuit {name}, not one")
    end = None
    for k in range(start[0] + 1, len(lines)):
        words = lines[k].split()
        if words and words[0].lower() == ".subckt":
            raise ModelError(f"subcircuit {name} holds a nested .subckt")
        if words and words[0].lower() == ".ends":
            end = k
            break
    if end is None:
        raise ModelError(f"subcircuit {name} has no .ends")
    return "\n".join(lines[:start[0]] + replacement.strip("\n").splitlines() + lines[end + 1:]) + "\n"


def model_subckt(params, osdi_path):
    """The vcii subcircuit as the Verilog-A model, on the cell's own ports."""
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    return "\n".join([
        ".subckt vcii vdd vss y ys x z zs vcm vpb vgp",
        "nvcii y x z vcm vss vcii_card",
        f".model vcii_card {OSDI_MODULE} {values}",
        ".ends vcii",
        ".control",
        f"pre_osdi {osdi_path}",
        ".endc",
    ])


def trim_alters(code, half):
    """Control lines that set a code and the half step, sensor selected."""
    if not 0 <= code <= 31 or code != int(code):
        raise ModelError(f"trim code {code} is not a 5-bit code")
    lines = ["alter vsel dc = 0"]
    for bit in range(5):
        level = "$&vdd_level" if int(code) >> bit & 1 else "0"
        lines.append(f"alter vt{bit} dc = {level}")
    lines.append(f"alter vhalf dc = {'$&vdd_level' if half else '0'}")
    return lines


def trim_block(code, half):
    """Deck lines that hold the comparator clock and set the final code and half step."""
    return "\n".join(["vclkoff clkoff 0 0", "rclkoff clkoff clk 1k", ".csparam vdd_level = {vdd}",
                      ".control", *trim_alters(code, half), ".endc"])


def fill(template, header, netlist, values):
    """Template with its placeholders filled, and the header and netlist included."""
    text = template
    for key, value in values.items():
        if "{" + key + "}" not in text:
            raise ModelError(f"the template has no {{{key}}}")
        text = text.replace("{" + key + "}", value)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


PRINTED = re.compile(r"^(\w+) = (\S+)$")


def printed(log, name):
    """The one value that a run printed as 'name = number'."""
    found = []
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) == name:
            try:
                found.append(float(match.group(2)))
            except ValueError:
                raise ModelError(f"{name} is not a number: {match.group(2)}") from None
    if len(found) != 1:
        raise ModelError(f"the run printed {name} {len(found)} times, not once")
    return found[0]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def simulate(run_dir, name, text):
    """Run one deck in run_dir and return its log; a failed run raises."""
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as file:
        file.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(run_dir, f"{name}.log"), "w") as file:
        file.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted", log,
                                           re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"ngspice failed, see {deck} and {name}.log")
    return log


def channel_poles(run_dir, suffix):
    """Poles at 800 kOhm and 3.2 MOhm from the AC files of one channel run."""
    poles = {}
    for point, sensor in POINTS.items():
        path = os.path.join(run_dir, f"channel_ac_{sensor}")
        if not os.path.exists(path):
            continue
        freq, (vout, exc) = read_wrdata(path, 2, complex_values=True)
        poles[point] = pole_hz(freq, vout / exc)
        os.replace(path, os.path.join(run_dir, f"{suffix}_ac_{point}.txt"))
    return poles


def vcii_parameters(run_dir, header, netlist_path, vcii_deck):
    """Model parameters at each level from the VCII-alone probe deck."""
    title, _, body = vcii_deck.partition("\n")
    simulate(run_dir, "model_vcii", f"{title}\n.include {header}\n.include {netlist_path}\n{body}")
    range_run = read_wrdata(os.path.join(run_dir, "model_range"), 3)
    params = {}
    for point in POINTS:
        runs = [read_wrdata(os.path.join(run_dir, f"model_{probe}_{point}"), count, complex_values=True)
                for probe, count in (("y", 3), ("x", 3), ("z", 2))]
        params[point] = parameters(*runs, range_run, LEVELS[point])
    return params


def model_netlists(run_dir, netlist, params, osdi):
    """Paths of the netlists with the vcii replaced by the model, one for each level."""
    paths = {}
    for point in POINTS:
        paths[point] = os.path.join(run_dir, f"model_netlist_{point}.spice")
        with open(paths[point], "w") as file:
            file.write(replace_subckt(netlist, "vcii", model_subckt(params[point], osdi)))
    return paths


def main():
    parser = argparse.ArgumentParser(prog="sourwood.model")
    parser.add_argument("--vcii", default="benches/model_vcii.sp", help="VCII-alone probe deck")
    parser.add_argument("--channel", default="benches/model_channel.sp", help="channel AC template")
    parser.add_argument("--osdi", default="build/model/vcii.osdi", help="compiled model")
    args = parser.parse_args()

    def figures():
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        osdi = os.path.abspath(args.osdi)
        if not os.path.exists(osdi):
            raise ModelError(f"{args.osdi} is missing; run make model")
        with open(args.vcii) as file:
            vcii_deck = file.read()
        with open(args.channel) as file:
            channel_template = file.read()
        with open(netlist_path) as file:
            netlist = file.read()

        # VCII alone at both levels
        params = vcii_parameters(run_dir, header, netlist_path, vcii_deck)
        netlists = model_netlists(run_dir, netlist, params, osdi)

        # transistor channel, DC trim search then AC
        log = simulate(run_dir, "transistor_channel", fill(channel_template, header, netlist_path, {
            "TRIM": ".include benches/dc_search.inc", "SENSORS": "800k 3.2meg"}))
        code = printed(log, "code")
        half = printed(log, "half_inserted")
        if printed(log, "sensor_selected") != 1:
            raise ModelError("the DC trim search did not end with the sensor selected")
        transistor = channel_poles(run_dir, "transistor")

        # model channel at the same code and half step, one level each
        model = {}
        for point, sensor in POINTS.items():
            simulate(run_dir, f"model_channel_{point}", fill(channel_template, header, netlists[point], {
                "TRIM": trim_block(code, half), "SENSORS": sensor}))
            model.update(channel_poles(run_dir, "model"))
        if set(transistor) != set(POINTS) or set(model) != set(POINTS):
            raise ModelError("a channel run wrote no AC data")

        # figures
        units = {"alpha": ("", 1), "beta": ("", 1), "r_y": ("_kohm", 1e-3), "L_y": ("_mh", 1e3),
                 "r_x": ("_mohm", 1e-6), "C_x": ("_ff", 1e15), "r_z": ("_kohm", 1e-3),
                 "L_z": ("_mh", 1e3), "x_low": ("_v", 1), "v_knee": ("_mv", 1e3), "tz_alpha": ("_us", 1e6), "tz_beta": ("_us", 1e6), "t1_alpha": ("_us", 1e6), "t2_alpha": ("_us", 1e6),
                 "t1_beta": ("_us", 1e6), "t2_beta": ("_us", 1e6)}
        for point in POINTS:
            tail = "" if point == "800k" else "_3200k"
            for name, value in params[point].items():
                unit, scale = units[name]
                yield f"{name.lower()}{unit}{tail}", value * scale
        yield "code", code
        yield "half", half
        yield "transistor_pole_khz", transistor["800k"] / 1e3
        yield "model_pole_khz", model["800k"] / 1e3
        yield "pole_error_pct", pole_error_pct(model["800k"], transistor["800k"])
        yield "transistor_pole_3200k_khz", transistor["3200k"] / 1e3
        yield "model_pole_3200k_khz", model["3200k"] / 1e3
        yield "pole_error_3200k_pct", pole_error_pct(model["3200k"], transistor["3200k"])

    command_bench("sourwood.model", figures)


if __name__ == "__main__":
    main()
