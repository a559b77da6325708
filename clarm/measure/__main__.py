"""Print the figures of one bench run.

    python3 -m clarm.measure BENCH [FOLDER]

BENCH is twotone, drive, spread or isolation of the mixer, or startup or dc
of the bias, and FOLDER the run folder, by default $SIGNOFF_DIR, where
signoff runs a bench's post script. The figures are printed as "name =
number", and a figure that rounds to zero without a sign. A missing,
short, garbled or non-finite waveform, a missing tone, a mixer IF floor
above -60 dBc, an output that does not settle or that sits at zero current,
or an unparsed line ends the script with exit status 1 and a one-line
reason, so the run is void.
"""

import argparse
import os
import sys

from clarm.measure.bias import dc, startup
from clarm.measure.mixer import drive, isolation, spread, twotone
from clarm.measure.waveform import MeasureError

# Post script of each bench
BENCHES = {"twotone": twotone, "drive": drive, "spread": spread, "isolation": isolation,
           "startup": startup, "dc": dc}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m clarm.measure", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    if not options.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    # Measure, and void the run on any fault of the waveforms
    print(f"{options.bench}: reading {options.folder}", flush=True)
    try:
        figures, notes = BENCHES[options.bench](options.folder)
    except MeasureError as error:
        print(f"clarm.measure {options.bench}: error: {error}", file=sys.stderr)
        return 1

    # Print the notes, then the figures
    for note in notes:
        print(f"{options.bench}: {note}")
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6f}"

        # Drop the sign of a figure that rounds to zero
        if text.lstrip("-") == f"{0:.6f}":
            text = f"{0:.6f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
