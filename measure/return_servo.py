# Return cascode servo loop gain

import os
import sys

from measure.ngshared import NgspiceError
from measure.servo import sweep_loops

# Each loop by its servo output net and the drain that its cascode holds
LOOPS = (("a", "ga", "poa"), ("b", "gb", "pob"))
MIRROR_PATH = "xdut.xinput"


def run(environment):
    sweep_loops(environment, "input_mirrors", LOOPS, MIRROR_PATH, "return servo",
                "return_servo")


def main():
    try:
        run(os.environ)
    except (NgspiceError, RuntimeError, ValueError, OSError) as error:
        print(f"measure.return_servo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
