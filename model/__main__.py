"""python -m model bench: the model bench (run by signoff, which sets $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR). Exits non-zero when a simulation or a fit fails."""

import sys

from . import ModelError
from .bench import main

try:
    sys.exit(main(sys.argv[1:]))
except ModelError as exc:
    print(f"model bench failed: {exc}", file=sys.stderr)
    sys.exit(1)
