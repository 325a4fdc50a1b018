#!/bin/sh
# Makes the committed operating-point cases of the DPI tests (run from the repository root):
#   sh tests/cases/dpi/make_cases.sh
# Each flat.spice and op.txt carries the `python -m dpi run` command in its first comment lines.
set -e
for c in nom high; do
    .venv/bin/python -m dpi run tests/cases/dpi/capcorner_$c.cir --dir build/dpi/capcorner_$c
    cp build/dpi/capcorner_$c/flat.spice tests/cases/dpi/capcorner_${c}_flat.spice
    cp build/dpi/capcorner_$c/op.txt tests/cases/dpi/capcorner_${c}_op.txt
done
