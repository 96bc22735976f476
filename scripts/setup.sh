#!/bin/sh
# ---------------------------------------------------------------------------
# setup.sh  installs the packages that the build and tests use
# ---------------------------------------------------------------------------
set -eu

# ngspice, OpenVAF, signoff, Magic, KLayout's Python module and the IHP kit come with
# the machine; these come from Debian
packages="make tcl patch"

missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done

if [ -n "$missing" ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: run as root to install:$missing" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

for tool in make tclsh patch ngspice openvaf signoff magic; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done

# The layout build adds EXTBlock and renders with KLayout's Python module
python="${PYTHON_EXE:-python3}"
"$python" -c "import klayout.db" 2>/dev/null || { echo "setup: $python cannot import klayout.db" >&2; exit 1; }
magicrc="${PDK_ROOT:-}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
[ -f "$magicrc" ] || { echo "setup: no Magic start-up file at $magicrc" >&2; exit 1; }
