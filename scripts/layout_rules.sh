#!/bin/sh
# ---------------------------------------------------------------------------
# layout_rules.sh  own layout rule script under the KLayout Python
# ---------------------------------------------------------------------------
set -eu

# the Python with the klayout module, as the Makefile and scripts/setup.sh take it
python="${PYTHON_EXE:-python3}"

# Under signoff, the GDS's top cell must be the cell whose netlist it gives
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    set -- "$@" --netlist "$SIGNOFF_NETLIST"
fi
exec "$python" "$(dirname "$0")/layout_rules.py" "$@"
