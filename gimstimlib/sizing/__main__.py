# Sizing study entry point

import sys

from gimstimlib.sizing.study import main

sys.exit(main())
