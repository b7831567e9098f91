#!/bin/sh
# OTA benches at tt, run in their own folder under /tmp
#   run.sh NETLIST [DECK ...]   decks default to all three; an extracted netlist takes ota_gm_tt alone
set -eu

bench=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$bench/../.." && pwd)
netlist=${1:-$root/build/spice/ota.spice}
[ $# -gt 0 ] && shift
decks=${*:-hv_devices_tt ota_op_tt ota_gm_tt}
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
cp "$bench/ota_tt.spice" "$run/"
for deck in $decks; do
    if [ ! -f "$bench/$deck.spice" ]; then
        echo "run.sh: no deck $deck" >&2
        exit 1
    fi
    cp "$bench/$deck.spice" "$run/"
done
cd "$run"

for deck in $decks; do
    ngspice -b "$deck.spice" > "$deck.log" 2>&1
    # ngspice exits 0 after a failed measurement, so the log is checked as well
    if grep -qiE "error|failed" "$deck.log"; then
        echo "run.sh: $deck did not run cleanly, see $run/$deck.log" >&2
        exit 1
    fi
    grep -E "^(device|M[A-Z0-9]+ |[a-z_0-9]+ += |[vi]\(|[a-z_0-9]+ = )" "$deck.log"
done
