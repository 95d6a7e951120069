"""The model's command benches: block runs at the corner, then the real-number model in Icarus.

    python3 -m pundel.model model     SNDR at 9.1 MHz and the jitter check, at any corner
    python3 -m pundel.model agree     the model against the transistors' own staircase and sine, at typical

Both run in the sign-off tool's run folder (SIGNOFF_DIR) and print figures as 'name = value'.
"""

import argparse
import os
import sys

from ..waves import WaveError
from . import agree, bench


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["model", "agree"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.bench == "model":
            bench.model(args.folder)
        else:
            agree.agree(args.folder)
    except WaveError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
