# ------------------------------------------------------------------------------
# code_search.py: band and legs nearest a target frequency
# ------------------------------------------------------------------------------

LEG_PROBE    = 8
MIDDLE_LEGS  = 16
EDGE_LEGS    = 2
BAND_MOVES   = 4
CORRECTIONS  = 3
TOP_BAND     = 15
TOP_LEGS     = 31


class CodeSearchError(RuntimeError):
    pass


def search_codes(band, legs, measure, target):
    """Band and legs within half a leg of target, from measure(band, legs).

    The leg step is taken from a probe eight legs away. Where the legs
    needed fall near either end of the thermometer, the band moves by the
    step between the last two bands tried, the first time to the next band,
    and the legs restart from mid-scale. The band steps are not even, so
    both moves are repeated on what was measured."""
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

    def middle(trial_band, trial_legs):
        return at(trial_band, trial_legs) + leg_step * (MIDDLE_LEGS - trial_legs)

    # band
    previous = None
    for _ in range(BAND_MOVES + 1):
        wanted = legs + (target - at(band, legs)) / leg_step
        if EDGE_LEGS <= wanted <= TOP_LEGS - EDGE_LEGS:
            break
        if previous is None:
            other = band + (1 if wanted > legs else -1)
            if not 0 <= other <= TOP_BAND:
                raise CodeSearchError(f"the target lies beyond band {band}")
            previous = (other, middle(other, legs))
        band_step = (previous[1] - middle(band, legs)) / (previous[0] - band)
        if band_step <= 0:
            raise CodeSearchError("a higher band does not raise the frequency")
        moved = band + round((target - middle(band, legs)) / band_step)
        if moved == band:
            moved = band + (1 if wanted > legs else -1)
        moved = min(max(moved, 0), TOP_BAND)
        if moved == band:
            raise CodeSearchError(f"the target lies beyond band {band}")
        previous = (band, middle(band, legs))
        band, legs = moved, MIDDLE_LEGS
    else:
        raise CodeSearchError(f"no band within {BAND_MOVES} moves")

    # legs, with the leg step taken again within the band
    for _ in range(CORRECTIONS):
        tried = legs
        legs = min(max(round(wanted), 0), TOP_LEGS)
        found = at(band, legs)
        if legs != tried and (found - at(band, tried)) / (legs - tried) > 0:
            leg_step = (found - at(band, tried)) / (legs - tried)
        if abs(found - target) <= leg_step / 2:
            return band, legs
        wanted = legs + (target - found) / leg_step
    raise CodeSearchError(f"no legs of band {band} within half a leg of the target")
