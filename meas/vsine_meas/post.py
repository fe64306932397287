"""What the post scripts share: their input file and the run's temperature."""

import os

from .wave import MeasError


def locate(argv, name):
    """The file to read: argv[1] (a file, or a folder holding `name`), else $SIGNOFF_DIR/name."""
    if len(argv) > 1:
        p = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        p = os.environ["SIGNOFF_DIR"]
    else:
        raise MeasError("no input: give PATH or set SIGNOFF_DIR")
    return os.path.join(p, name) if os.path.isdir(p) else p


def temperature():
    """SIGNOFF_TEMP in degrees C (27 when unset); a garbled value is a MeasError."""
    temp = os.environ.get("SIGNOFF_TEMP", "27")
    try:
        return float(temp)
    except ValueError:
        raise MeasError(f"SIGNOFF_TEMP is {temp!r}, not a temperature") from None
