#!/bin/sh
# OTA Gm bench at tt, run in its own folder under /tmp
set -eu

bench=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$bench/../.." && pwd)
netlist=${1:-$root/build/spice/ota.spice}
run=${RUN_DIR:-/tmp/fosic_ota_gm_tt}

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

if [ ! -f "$netlist" ]; then
    echo "run.sh: no OTA netlist at $netlist" >&2
    exit 1
fi

mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/"
cp "$netlist" "$run/ota.spice"
cp "$bench/hv_devices_tt.spice" "$bench/ota_gm_tt.spice" "$run/"
cd "$run"

for deck in hv_devices_tt ota_gm_tt; do
    ngspice -b "$deck.spice" > "$deck.log" 2>&1
    # ngspice exits 0 after a failed measurement, so the log is checked as well
    if grep -qiE "error|failed" "$deck.log"; then
        echo "run.sh: $deck did not run cleanly, see $run/$deck.log" >&2
        exit 1
    fi
    grep -E "^(device|M[A-Z0-9]+ |[a-z_0-9]+ += |[vi]\(|[a-z_0-9]+ = )" "$deck.log"
done
