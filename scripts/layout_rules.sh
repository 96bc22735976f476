#!/bin/sh
# ---------------------------------------------------------------------------
# layout_rules.sh  own layout rule script under the KLayout Python
# ---------------------------------------------------------------------------
set -eu

# PYTHON_EXE names the Python that has the klayout module
if [ -z "${PYTHON_EXE:-}" ]; then
    echo "layout_rules.sh: PYTHON_EXE is not set" >&2
    exit 1
fi

# Under signoff, the GDS's top cell must be the cell whose netlist it gives
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    set -- "$@" --netlist "$SIGNOFF_NETLIST"
fi
exec "$PYTHON_EXE" "$(dirname "$0")/layout_rules.py" "$@"
