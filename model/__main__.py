"""python -m model bench | logic: the model bench, or the range controller's logic bench around the model
(run by signoff, which sets $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR). Exits non-zero when a
simulation, a fit or a record fails."""

import sys

from . import ModelError

try:
    if sys.argv[1:2] == ["logic"]:
        from .logic import main
        sys.exit(main(sys.argv[2:]))
    from .bench import main
    sys.exit(main(sys.argv[1:]))
except ModelError as exc:
    print(f"model bench failed: {exc}", file=sys.stderr)
    sys.exit(1)
