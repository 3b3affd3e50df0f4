# ------------------------------------------------------------------------------
# wire_load.py: default estimated wire load of the decks
# ------------------------------------------------------------------------------

import os
import re

DEFAULT = "0.15f"
DEFAULT_LINE = f".param cwire={DEFAULT}"
FROM_HEADER = "* cwire is set by the corner header"

SETS_CWIRE = re.compile(r"(?im)^[ \t]*\.param\b.*(?<![\w.])cwire\s*=")
OWN_DEFAULT = re.compile(r"(?im)^[ \t]*\.param\s+cwire\s*=\s*0\.15f[ \t]*$")


class WireLoadError(RuntimeError):
    pass


def header_sets(header):
    try:
        with open(header, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise WireLoadError(f"{header}: cannot be read ({error.strerror})") from None
    return bool(SETS_CWIRE.search(text))


def default_line(header):
    """The deck's own cwire line, to follow the include of header."""
    # A parameter defined twice can leave ngspice without one of the later
    # ones, so the default is written only where the run sets no cwire.
    if header_sets(header):
        return FROM_HEADER
    if os.environ.get("SIGNOFF_CWIRE"):
        raise WireLoadError(f"SIGNOFF_CWIRE is {os.environ['SIGNOFF_CWIRE']}, "
                            f"but {header} defines no cwire")
    return DEFAULT_LINE


def settle(text, header):
    """text with its one default cwire line replaced by default_line(header)."""
    line = default_line(header)
    text, count = OWN_DEFAULT.subn(lambda _: line, text)
    if count != 1:
        raise WireLoadError(f"{count} lines '.param cwire={DEFAULT}' in the deck, one expected")
    return text
