# ------------------------------------------------------------------------------
# code_search.py: band and legs nearest a target frequency
# ------------------------------------------------------------------------------

LEG_PROBE    = 8
MIDDLE_LEGS  = 16
EDGE_LEGS    = 2
CORRECTIONS  = 3
TOP_BAND     = 15
TOP_LEGS     = 31


class CodeSearchError(RuntimeError):
    pass


def search_codes(band, legs, measure, target):
    """Band and legs within half a leg of target, from measure(band, legs).

    The leg step is taken from a probe eight legs away. Where the legs
    needed fall near either end of the thermometer, the band is moved by
    the step of one band and the legs restart from mid-scale."""
    measured = {}

    def at(trial_band, trial_legs):
        if (trial_band, trial_legs) not in measured:
            measured[(trial_band, trial_legs)] = measure(trial_band, trial_legs)
        return measured[(trial_band, trial_legs)]

    # leg step
    first = at(band, legs)
    probe = legs + LEG_PROBE if legs + LEG_PROBE <= TOP_LEGS else legs - LEG_PROBE
    leg_step = (at(band, probe) - first) / (probe - legs)
    if leg_step <= 0:
        raise CodeSearchError(f"{LEG_PROBE} legs do not raise the frequency")
    wanted = legs + (target - first) / leg_step

    # band step
    if not EDGE_LEGS <= wanted <= TOP_LEGS - EDGE_LEGS:
        other = band + (1 if wanted > legs else -1)
        if not 0 <= other <= TOP_BAND:
            raise CodeSearchError(f"the target lies beyond band {band}")
        band_step = (at(other, legs) - first) / (other - band)
        if band_step <= 0:
            raise CodeSearchError("a higher band does not raise the frequency")
        shift = (target - first - leg_step * (MIDDLE_LEGS - legs)) / band_step
        band = min(max(band + round(shift), 0), TOP_BAND)
        legs = MIDDLE_LEGS
        wanted = legs + (target - at(band, legs)) / leg_step

    # legs
    for _ in range(CORRECTIONS):
        legs = min(max(round(wanted), 0), TOP_LEGS)
        found = at(band, legs)
        if abs(found - target) <= leg_step / 2:
            return band, legs
        wanted = legs + (target - found) / leg_step
    raise CodeSearchError(f"no legs of band {band} within half a leg of the target")
