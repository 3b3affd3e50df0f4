# ------------------------------------------------------------------------------
# test_ctrl_locked.py: co-simulation wrapper started in Locked
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_wrapper(folder, locked):
    program = folder / "ctrl_locked.vvp"
    sources = [ROOT / "tests" / "cases" / "ctrl_locked_tb.sv", ROOT / "bench" / "loop" / "ctrl_cosim.sv"]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_locked_tb", "-o", str(program),
                    "-P", f"ctrl_locked_tb.LOCKED={locked}"] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    return {fields[1]: fields[2:] for fields in (line.split() for line in result.stdout.splitlines())
            if fields[:1] == ["result"]}


def test_wrapper_starts_in_locked_and_holds_off_a_step(tmp_path):
    lines = run_wrapper(tmp_path, 1)
    assert lines["start"] == ["ramp", "1", "out_en", "1", "pump_en", "1", "park", "0"]
    assert lines["locked"] == ["ramp", "1", "out_en", "1", "pump_en", "1", "locked", "1",
                               "pfd_rst", "0", "osc_en", "1"]
    assert lines["codes"] == ["band", "7", "legs", "20", "pump", "4"]
    # above from 20 ns on, but the hold-off after Locked runs for microseconds
    assert lines["held"] == ["ramp", "1", "out_en", "1", "pump_en", "1", "locked", "1",
                             "legs", "20"]


def test_wrapper_from_reset_is_not_locked(tmp_path):
    lines = run_wrapper(tmp_path, 0)
    assert lines["start"] == ["ramp", "0", "out_en", "0", "pump_en", "0", "park", "1"]
    assert lines["locked"][:6] == ["ramp", "0", "out_en", "0", "pump_en", "1"]
