#!/usr/bin/env bash
set -euo pipefail
need=()
command -v tclsh   >/dev/null || need+=(tcl)
command -v make    >/dev/null || need+=(make)
command -v g++     >/dev/null || need+=(g++)
command -v python3 >/dev/null || need+=(python3)    # Verilator's build step runs it
command -v stdbuf  >/dev/null || need+=(coreutils)
if [ ${#need[@]} -gt 0 ]; then
    if [ "$(id -u)" -ne 0 ]; then echo "setup: missing ${need[*]}; install them as root" >&2; exit 1; fi
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends "${need[@]}"
fi
for tool in ngspice iverilog vvp verilator signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool not found" >&2; exit 1; }
done
[ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null \
    || { echo "setup: PYTHON_EXE, a Python with the klayout module, not found" >&2; exit 1; }
root=${PDK_ROOT:-/opt/pdk}
[ -d "$root/ihp-sg13g2/libs.tech/ngspice/models" ] || { echo "setup: IHP SG13G2 kit not found under $root" >&2; exit 1; }
