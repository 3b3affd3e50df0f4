# ------------------------------------------------------------------------------
# replay.py: controller recordings cut into source waveforms
# ------------------------------------------------------------------------------

HEADER = ["time_ps", "osc_en", "out_en", "band", "therm", "ramp", "pfd_rst", "locked"]
BITS = ("osc_en", "out_en", "ramp", "pfd_rst", "locked")


class RecordError(RuntimeError):
    pass


def legs(state):
    return bin(state["therm"]).count("1")


def read_record(path):
    """Rows of (time in ps, state) of a controller recording."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}")
    if not lines or lines[0] != HEADER:
        raise RecordError(f"{path}: header is not {' '.join(HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise RecordError(f"{path}:{number}: {len(fields)} fields")
        try:
            time = int(fields[0])
            state = {name: int(fields[index], 2)
                     for index, name in enumerate(HEADER) if name in BITS}
            state["band"] = int(fields[3])
            state["therm"] = int(fields[4], 16)
        except ValueError:
            raise RecordError(f"{path}:{number}: unknown or garbled value")
        if any(state[name] not in (0, 1) for name in BITS):
            raise RecordError(f"{path}:{number}: a bit that is not 0 or 1")
        if not 0 <= state["band"] <= 15:
            raise RecordError(f"{path}:{number}: band out of range")
        if state["therm"] >= 1 << 31 or state["therm"] & (state["therm"] + 1):
            raise RecordError(f"{path}:{number}: thermometer is not ones from bit 0")
        if rows and time < rows[-1][0]:
            raise RecordError(f"{path}:{number}: time goes back")
        rows.append((time, state))
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    return rows


def state_at(rows, time):
    state = None
    for row_time, row_state in rows:
        if row_time > time:
            break
        state = row_state
    if state is None:
        raise RecordError(f"no state recorded at {time} ps")
    return state


def changes(rows, name, start=0, stop=None):
    """Times at which one output changes, with its value after the change."""
    found = []
    for (_, before), (time, after) in zip(rows, rows[1:]):
        if time <= start or (stop is not None and time > stop):
            continue
        value = legs(after) if name == "legs" else after[name]
        previous = legs(before) if name == "legs" else before[name]
        if value != previous:
            found.append((time, value))
    return found


def code_change(rows, start):
    """The first change of band, legs or ramp after start, or None."""
    found = [time for name in ("band", "legs", "ramp") for time, _ in changes(rows, name, start)]
    return min(found) if found else None


def cut(rows, start, stop, gap, lead):
    """State at start, then each change in (start, stop] at its bench time
    in ps, every wait longer than gap shortened to gap, start placed at
    lead. The wait from the last change to stop is kept whole. Returns the
    initial state, the events and the bench stop time."""
    if not start < stop:
        raise RecordError("window is empty")
    initial = state_at(rows, start)
    events = []
    previous, bench = start, lead
    for time, state in rows:
        if time <= start or time > stop:
            continue
        bench += min(time - previous, gap)
        previous = time
        events.append((bench, time, state))
    bench += stop - previous
    return initial, events, bench


# ------------------------------------------------------------------------------
# Case windows
# ------------------------------------------------------------------------------

def band_step_window(rows):
    """The band step at the end of the start wait, to the divider release."""
    start = changes(rows, "osc_en")
    if not start or start[0][1] != 1:
        raise RecordError("the ring is never enabled")
    steps = changes(rows, "band", start[0][0])
    if not steps:
        raise RecordError("no band step with the ring on")
    releases = [time for time, value in changes(rows, "pfd_rst", steps[0][0]) if value == 0]
    if not releases:
        raise RecordError("no divider release after the band step")
    return steps[0][0], releases[0]


def thermometer_window(rows):
    """The first two leg steps taken while legs switch at once."""
    steps = [(time, value) for time, value in changes(rows, "legs")
             if state_at(rows, time)["ramp"] == 0 and state_at(rows, time)["osc_en"] == 1]
    if len(steps) < 2:
        raise RecordError("fewer than two leg steps with ramp low")
    return steps[0][0], steps[1][0]


def standby_windows(rows):
    """Exit from the long standby and the short standby after it.

    Returns the exit, the ramped leg step, the short standby's stop and its
    restart."""
    enables = changes(rows, "osc_en")
    stops = [time for time, value in enables if value == 0]
    starts = [time for time, value in enables if value == 1]
    if len(stops) < 2 or len(starts) < 3:
        raise RecordError("two standby entries and exits are needed")
    exit_time, short_stop, short_start = starts[1], stops[1], starts[2]
    ramped = [time for time, _ in changes(rows, "legs", exit_time, short_stop)
              if state_at(rows, time)["ramp"] == 1]
    if not ramped:
        raise RecordError("no ramped leg step between the standbys")
    return exit_time, ramped[0], short_stop, short_start
