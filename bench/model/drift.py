# ------------------------------------------------------------------------------
# drift.py: fixed-code ring drift over temperature
# ------------------------------------------------------------------------------

import numpy as np

from blocks import (PATIENT_STEP_PS, RING_STEP_PS, band_levels, run_mended_on_stop, therm_levels,
                    therm_nodes, wrdata)
from spice import BIAS_ENABLE_NODESET, SimulationError, crossings, deck_text, read_table

DRIFT_TEMPERATURES = (-40.0, 25.0, 125.0)
DRIFT_LEGS = 16
DRIFT_VCTRL = 0.475
DRIFT_START = 2.0e-9
DRIFT_PERIODS = 6

# Slowest fixed-code frequency against the corner's own, to size the run
SLOWEST_RATIO = 0.7


def drift_temperatures(corner_temperature):
    listed = list(DRIFT_TEMPERATURES)
    if corner_temperature not in listed:
        listed.append(corner_temperature)
    return sorted(listed)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The oscillator of the ring_current deck at the preset band, 16 legs and
# vctrl at vmid, with every source held still. Each temperature is a fresh
# transient with its own operating point, so bias_cgm and the tail's
# reference filter start settled at that temperature.

# At ss and -40 C with passives low the operating point is lost at the bias
# cell's enable inverter, and with passives high the first transient stops at
# the bias cell's diode gate. The mended deck starts the inverter at its
# logic level and takes at most a 3 ps step.


def drift_deck(corner, band, temperatures, length, patient=False, first=0):
    vdd = corner.vdd
    sources = [f"v{name} {name} 0 {level:g}"
               for name, level in zip(("b3", "b2", "b1", "b0"), band_levels(band, vdd))]
    sources += [f"vtg{group} tg{group} 0 {level:g}"
                for group, level in enumerate(therm_levels(DRIFT_LEGS, vdd))]
    step = RING_STEP_PS.get(corner.name, RING_STEP_PS["default"])
    if patient:
        step = min(step, PATIENT_STEP_PS)
    runs = []
    for index, temperature in enumerate(temperatures, start=first):
        runs += [f"option temp={temperature:g}",
                 f"tran 2p {length * 1e12:.0f}p 0 {step:g}p",
                 wrdata(f"drift_{index}.txt", ["v(xvco.tapi)"]),
                 "destroy all"]
    body = f"""
* Whole oscillator at fixed codes, one transient a temperature
.options rshunt=1e10 cshunt=1e-17
{BIAS_ENABLE_NODESET if patient else ""}
vdd     vdd   0 {{vdd}}
vbias   benable 0 {{vdd}}
xbias   vdd 0 benable nbias pbias bias_cgm
cnb     nbias 0 {{cwire*cfac}}
ven     en    0 pwl(0 0 10p 0 30p {{vdd}})
voen    oen   0 {{vdd}}
vrst    rst   0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
vramp   ramp  0 0
vctl    vctrl 0 {DRIFT_VCTRL * vdd:.6g}
ipull   iprop 0 0
{chr(10).join(sources)}
cip     iprop 0 {{cwire*cfac}}
xvco    vdd 0 en oen b3 b2 b1 b0 {therm_nodes()} ramp 0 benable vctrl iprop pbias rst
+       clki clkq clkdiv2 vco
ccli    clki    0 {{1f*cfac}}
cclq    clkq    0 {{1f*cfac}}
ccld    clkdiv2 0 {{1f*cfac}}

.control
save v(xvco.tapi)
{chr(10).join(runs)}
.endc
"""
    return deck_text(corner, "oscillator at fixed codes over temperature", body, vco=True)


def measure_frequency(table, vdd, start):
    """Mean frequency over the last DRIFT_PERIODS whole periods after start."""
    edges = crossings(table["time"], table["v(xvco.tapi)"], 0.5 * vdd)
    edges = edges[edges > start]
    if len(edges) < DRIFT_PERIODS + 1:
        raise SimulationError(f"drift: {len(edges)} edges after {start*1e9:.1f} ns, "
                              f"{DRIFT_PERIODS + 1} needed")
    return DRIFT_PERIODS / (edges[-1] - edges[-1 - DRIFT_PERIODS])


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
# The frequency ratio against the corner's own temperature is a quadratic in
# the temperature offset, r = 1 + a x + b x^2, through the runs.

def fit_drift(temperatures, frequencies, corner_temperature):
    offset = np.asarray(temperatures, dtype=float) - corner_temperature
    frequency = np.asarray(frequencies, dtype=float)
    if len(offset) < 3 or np.any(frequency <= 0):
        raise SimulationError("drift: three temperatures with a frequency needed")
    square, linear, constant = np.polyfit(offset, frequency, 2)
    return {"corner_temperature": float(corner_temperature),
            "linear": float(linear / constant), "square": float(square / constant)}


def drift_ratio(drift, temperature):
    offset = np.asarray(temperature, dtype=float) - drift["corner_temperature"]
    return 1.0 + offset * (drift["linear"] + offset * drift["square"])


def relative_slope(drift, temperature):
    """|dr/dT| / r, per degree."""
    offset = np.asarray(temperature, dtype=float) - drift["corner_temperature"]
    slope = drift["linear"] + 2 * drift["square"] * offset
    return np.abs(slope) / drift_ratio(drift, temperature)


def steepest_slope(drift, low=-40.0, high=125.0):
    """Largest |dr/dT| / r over the range, and the temperature where it lies."""
    temperature = np.linspace(low, high, 331)
    slope = relative_slope(drift, temperature)
    return float(np.max(slope)), float(temperature[np.argmax(slope)])


def run_drift(corner, band, frequency):
    """Fixed-code frequency at each drift temperature and the fitted ratio."""
    temperatures = drift_temperatures(corner.temp)
    length = DRIFT_START + (DRIFT_PERIODS + 2) / (SLOWEST_RATIO * frequency)

    # one deck a temperature, side by side
    decks = [(f"drift_{index}", drift_deck(corner, band, [temperature], length, first=index),
              drift_deck(corner, band, [temperature], length, patient=True, first=index))
             for index, temperature in enumerate(temperatures)]
    run_mended_on_stop(corner, decks,
                       "the bias enable inverter started at its level and a 3 ps step")

    frequencies = []
    for index in range(len(temperatures)):
        table = read_table(corner.path(f"drift_{index}.txt"), ["time", "v(xvco.tapi)"], 100)
        frequencies.append(float(measure_frequency(table, corner.vdd, DRIFT_START)))
    drift = fit_drift(temperatures, frequencies, corner.temp)
    drift.update({"band": band, "legs": DRIFT_LEGS, "temperatures": temperatures,
                  "frequencies": frequencies})
    return drift
