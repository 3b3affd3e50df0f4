# ------------------------------------------------------------------------------
# fit.py: model parameters from the block simulations
# ------------------------------------------------------------------------------

import math
import os
import re

import numpy as np

from blocks import ring_frequency, tail_current

CORE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "spice", "pll_core.sp")
DIVIDE = 8
NO_DRIFT = {"corner_temperature": 25.0, "linear": 0.0, "square": 0.0}


def loop_capacitor(path=CORE):
    """C_I at cfac 1, read from the loop capacitor's line in pll_core."""
    with open(path) as handle:
        values = re.findall(r"^ci\s+vctrl\s+vss\s+\{([0-9.]+)p\*cfac\}", handle.read(), re.M)
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} loop capacitor lines, one expected")
    return float(values[0]) * 1e-12


LOOP_CAPACITOR = loop_capacitor()


# ------------------------------------------------------------------------------
# Gains at a set of codes
# ------------------------------------------------------------------------------

def frequency_at(fitted, band, legs, vctrl, pull=0.0):
    current = tail_current(fitted["tail"], band, legs, vctrl, pull)
    return float(ring_frequency(fitted["ring"], current))


def ramp_rise_frequency(fitted, band, legs, vctrl):
    """Frequency step (Hz) when ramp rises at a band, leg count and vctrl."""
    tail = fitted["tail"]
    counts = sorted(int(count) for count in tail["ramp_rise"])
    steps = {int(count): value for count, value in tail["ramp_rise"].items()}
    step = float(np.interp(legs, counts, [steps[count] for count in counts]))
    current = tail_current(tail, band, legs, vctrl, 0.0)
    gain = tail["bands"][band]["gain"]
    return float(ring_frequency(fitted["ring"], current + gain * step)
                 - ring_frequency(fitted["ring"], current))


def loop_gains(fitted, band, legs, code, vctrl=None):
    """K_P (Hz), K_VV (Hz/V), I_I (A) and K_I (Hz/s) at a band, leg count and
    pump code, with vctrl at vmid unless given."""
    pumps = fitted["pumps"]
    if vctrl is None:
        vctrl = fitted["standby"]["vmid"]
    pump = pumps["codes"][code]
    grid = pumps["vctrl"]
    up = float(np.interp(vctrl, grid, pump["up"]))
    down = float(np.interp(vctrl, grid, pump["down"]))
    integral = 0.5 * (up + down)
    base = frequency_at(fitted, band, legs, vctrl)
    # the kick is the small-signal one, the slope at zero pull times the
    # proportional current, since the pulses in lock are short
    pull = 5e-6
    slope = (frequency_at(fitted, band, legs, vctrl, pull)
             - frequency_at(fitted, band, legs, vctrl, -pull)) / (2 * pull)
    kick = slope * 0.5 * (pump["prop_up"] + pump["prop_down"])
    delta = 0.02
    kvv = (frequency_at(fitted, band, legs, vctrl + delta)
           - frequency_at(fitted, band, legs, vctrl - delta)) / (2 * delta)
    capacitor = LOOP_CAPACITOR * fitted["cfac"]
    return {"frequency": base, "kick": kick, "kvv": kvv, "integral": integral,
            "ki": kvv * integral / capacitor}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def sv_real(value):
    return f"{value:.9e}"


def table_function(name, argument, points):
    lines = [f"    function automatic real {name}(input int {argument});",
             f"        case ({argument})"]
    for index, value in enumerate(points):
        lines.append(f"            {index:<4}: return {sv_real(value)};")
    lines += ["            default: return 0.0;", "        endcase", "    endfunction", ""]
    return lines


def interpolator(name, table, grid_start, grid_step, count):
    return [f"    function automatic real {name}(input real x);",
            "        real position;",
            "        int index;",
            f"        position = (x - {sv_real(grid_start)}) / {sv_real(grid_step)};",
            "        if (position < 0.0) position = 0.0;",
            f"        if (position > {count - 1}.0) position = {count - 1}.0;",
            "        index = int'($floor(position));",
            f"        if (index > {count - 2}) index = {count - 2};",
            f"        return {table}(index) + (position - index) * ({table}(index + 1) - {table}(index));",
            "    endfunction", ""]


def leg_interpolator(name, table, count):
    """Linear interpolation of a table over the leg counts of leg_count_point."""
    return [f"    function automatic real {name}(input real legs);",
            "        int index;",
            "        index = 0;",
            f"        while (index < {count - 2} && legs > leg_count_point(index + 1))",
            "            index++;",
            f"        return {table}(index) + (legs - leg_count_point(index))",
            f"             * ({table}(index + 1) - {table}(index))",
            "             / (leg_count_point(index + 1) - leg_count_point(index));",
            "    endfunction", ""]


def code_tables(name, codes, key):
    lines = []
    for code in codes:
        lines += table_function(f"{name}_code{code['code']}", "index", code[key])
    return lines


def params_text(fitted):
    ring = fitted["ring"]
    tail = fitted["tail"]
    pumps = fitted["pumps"]
    standby = fitted["standby"]
    pfd = fitted["pfd"]
    comparator = fitted["comparator"]
    grid = pumps["vctrl"]
    step = grid[1] - grid[0]
    fine_grid = tail["fine_vctrl"]
    fine_step = fine_grid[1] - fine_grid[0]
    pull_grid = tail["prop_pull"]
    pull_step = pull_grid[1] - pull_grid[0]
    coefficients = ring["log_coefficients"]
    counts = sorted(int(count) for count in tail["legs"])
    # Without a drift run the ring does not follow the temperature.
    drift = fitted.get("drift", NO_DRIFT)

    scalars = [
        ("VDD", fitted["vdd"]),
        ("C_I", LOOP_CAPACITOR * fitted["cfac"]),
        ("RING_C0", coefficients[0]), ("RING_C1", coefficients[1]),
        ("RING_C2", coefficients[2]), ("RING_C3", coefficients[3]),
        ("RING_CURRENT_MIN", ring["current_min"]), ("RING_CURRENT_MAX", ring["current_max"]),
        ("TAIL_REFERENCE", tail["reference"]),
        ("RAMP_TAU", 1 / (2 * math.pi * tail["ramp_pole_hz"])),
        ("RESTART", fitted["ring_run"]["restart"]),
        ("DIVIDER_DELAY", fitted["divider"]["delay"]),
        ("PFD_RESET", pfd["reset_pulse"]),
        ("WINDOW_LEAD", pfd["window_lead"]), ("WINDOW_LAG", pfd["window_lag"]),
        ("PARK_RESISTANCE", standby["park_resistance"]),
        ("VHIGH", standby["vhigh"]), ("VMID", standby["vmid"]), ("VLOW", standby["vlow"]),
        ("OFFSET_HIGH", comparator["high"]["offset"]),
        ("OFFSET_LOW", comparator["low"]["offset"]),
        ("COMPARATOR_DELAY", 0.5 * (comparator["high"]["delay"] + comparator["low"]["delay"])),
        ("BIAS_START", fitted["bias"]["start"]),
        ("CORNER_TEMPERATURE", drift["corner_temperature"]),
        ("RING_DRIFT_LINEAR", drift["linear"]),
        ("RING_DRIFT_SQUARE", drift["square"]),
    ]
    width = max(len(name) for name, _ in scalars)
    lines = ["// " + "-" * 77,
             "// model_params.svh: loop model parameters at one corner",
             "// " + "-" * 77,
             f"// Written by bench/model/run.py from the block simulations at {fitted['corner']}.",
             "",
             "package model_params;", ""]
    lines += [f"    localparam real {name:<{width}} = {sv_real(value)};" for name, value in scalars]
    lines.append("")

    # tail tables
    lines += table_function("band_gain_point", "band", [b["gain"] for b in tail["bands"]])
    lines += ["    function automatic real band_gain(input logic [3:0] band);",
              "        return band_gain_point(int'(band));",
              "    endfunction", ""]
    lines += table_function("leg_count_point", "index", counts)
    legs = {int(count): value for count, value in tail["legs"].items()}
    lines += table_function("leg_delta_point", "index", [legs[c] for c in counts])
    lines += leg_interpolator("leg_delta", "leg_delta_point", len(counts))
    # tail step when ramp rises, at the leg count of the rise
    rise = {int(count): value for count, value in tail["ramp_rise"].items()}
    if sorted(rise) != counts:
        raise ValueError(f"ramp rise steps at {sorted(rise)} legs, the leg table has {counts}")
    lines += table_function("ramp_rise_point", "index", [rise[c] for c in counts])
    lines += leg_interpolator("ramp_rise", "ramp_rise_point", len(counts))
    lines += table_function("fine_point", "index", tail["fine_delta"])
    lines += interpolator("fine_delta", "fine_point", fine_grid[0], fine_step, len(fine_grid))
    lines += table_function("prop_point", "index", tail["prop_delta"])
    lines += interpolator("prop_delta", "prop_point", pull_grid[0], pull_step, len(pull_grid))

    # pumps and leakage
    for key, name in (("up", "int_up"), ("down", "int_down")):
        lines += code_tables(name, pumps["codes"], key)
        for code in pumps["codes"]:
            lines += interpolator(f"{name}_at{code['code']}", f"{name}_code{code['code']}",
                                  grid[0], step, len(grid))
        lines += [f"    function automatic real {name}(input logic [2:0] code, input real v);",
                  "        case (code)"]
        for code in pumps["codes"]:
            lines.append(f"            3'd{code['code']}: return {name}_at{code['code']}(v);")
        lines += ["            default: return 0.0;", "        endcase", "    endfunction", ""]
    for key, name in (("prop_up", "prop_up"), ("prop_down", "prop_down")):
        lines += [f"    function automatic real {name}(input logic [2:0] code);",
                  "        case (code)"]
        for code in pumps["codes"]:
            lines.append(f"            3'd{code['code']}: return {sv_real(code[key])};")
        lines += ["            default: return 0.0;", "        endcase", "    endfunction", ""]

    # Charge a compare at zero skew leaves on vctrl beyond the DC mismatch of
    # the pumps over the reset pulse, which int_up and int_down already carry
    level = pumps["detector"]["vctrl"]
    lines += ["    function automatic real overlap_charge(input logic [2:0] code);",
              "        case (code)"]
    for code in pumps["codes"]:
        mismatch = float(np.interp(level, grid, code["up"]) - np.interp(level, grid, code["down"]))
        excess = code["idle_charge"] - mismatch * pfd["reset_pulse"]
        lines.append(f"            3'd{code['code']}: return {sv_real(excess)};")
    lines += ["            default: return 0.0;", "        endcase", "    endfunction", ""]
    leak_grid = standby["vctrl"]
    lines += table_function("leak_point", "index", standby["leak"])
    lines += interpolator("leak", "leak_point", leak_grid[0], leak_grid[1] - leak_grid[0],
                          len(leak_grid))
    lines += ["endpackage", ""]
    return "\n".join(lines)


def write_params(path, fitted):
    with open(path, "w") as handle:
        handle.write(params_text(fitted))
