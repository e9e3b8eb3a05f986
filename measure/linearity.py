# Linearity command line

import sys

from measure.surface import main

if __name__ == "__main__":
    sys.exit(main())
