#!/usr/bin/env bash
# ===========================================================================
# setup.sh - installs the packages the project calls
# ===========================================================================
set -euo pipefail

# Debian packages
need_apt=()
command -v tclsh >/dev/null 2>&1 || need_apt+=(tcl)
command -v make >/dev/null 2>&1 || need_apt+=(make)
command -v patch >/dev/null 2>&1 || need_apt+=(patch)
if [ ${#need_apt[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends "${need_apt[@]}"
fi

# Tools of the chip machine image, which no registry serves
for tool in signoff ngspice xschem magic; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is missing; it comes with the machine image, not from a package" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A" ]; then
    echo "setup: sky130A is missing under PDK_ROOT" >&2
    exit 1
fi

# xschem needs its folder, also under an empty HOME
mkdir -p "${HOME:?}/.xschem"
echo "setup: done"
