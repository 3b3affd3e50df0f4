# ------------------------------------------------------------------------------
# test_ctrl_ports.py: controller outputs through the loop harness
# ------------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "bench" / "loop" / "harness.sp"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def output_bits(source):
    """Output bits of a SystemVerilog module header, MSB first, in order."""
    bits = []
    for match in re.finditer(r"^\s*output\s+logic\s*(\[(\d+):0\])?\s*(\w+)", source, re.MULTILINE):
        name = match.group(3)
        if match.group(2) is None:
            bits.append(name)
        else:
            bits += [f"{name}{index}" for index in range(int(match.group(2)), -1, -1)]
    return bits


def element(text, name):
    """One instance line of a deck with its continuation lines joined."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.split()[:1] == [name]:
            joined = [line]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                joined.append(following[1:])
            return " ".join(joined)
    raise AssertionError(f"no {name} line")


def groups(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def subckt_ports(text, name):
    return element(text.replace(f".subckt {name}", f"SUBCKT_{name}"), f"SUBCKT_{name}").split()[1:]


# ------------------------------------------------------------------------------
# Harness against the wrapper
# ------------------------------------------------------------------------------

def test_cosim_outputs_match_the_wrapper():
    wrapper = output_bits((ROOT / "bench" / "loop" / "ctrl_cosim.sv").read_text())
    inputs, outputs = groups(element(HARNESS.read_text(), "actrl"))
    assert len(inputs) == 6
    assert outputs == ["d" + bit.replace("_", "") for bit in wrapper]
    assert wrapper[-3:] == ["fast", "ref_en", "ref_lost"]


def test_drive_lines_pair_each_digital_output_with_its_node():
    digital, analog = groups(element(HARNESS.read_text(), "adrive"))
    _, outputs = groups(element(HARNESS.read_text(), "actrl"))
    assert digital == outputs
    assert [node.replace("_", "") for node in analog] == [net[1:] for net in digital]


def test_vco_takes_fast_and_the_held_reference_enable_after_ramp():
    ports = element(HARNESS.read_text(), "xvco").split()
    index = ports.index("ramp")
    assert ports[index:index + 4] == ["ramp", "fast", "bias_on", "vctrl"]
    for view in ("vco.sp", "ring_fitted.sp"):
        text = (ROOT / "bench" / "loop" / "views" / view).read_text()
        ports = subckt_ports(text, "vco")
        assert len(ports) == len(element(HARNESS.read_text(), "xvco").split()) - 2
        index = ports.index("ramp")
        assert ports[index:index + 3] == ["ramp", "fast", "ref_en"]


def test_loop_build_leaves_out_the_filter_wait():
    script = (ROOT / "bench" / "loop" / "build_ctrl_cosim.sh").read_text()
    assert "-P ctrl_cosim.FILTER_NS=0" in script
