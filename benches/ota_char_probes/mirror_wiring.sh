#!/bin/sh
# Probe of the OTA's excess phase on the extracted cell: the phase of Gm at 1.5 MHz at both
# tuning ends, with all wiring capacitance, with none, and without the wiring capacitance on the
# four input-drain nets (the gates of the NMOS mirrors).
#   mirror_wiring.sh RUN_FOLDER_OF_SIGNOFF [PROBE_FOLDER]
# RUN_FOLDER_OF_SIGNOFF is one corner's folder of 'signoff sim signoff/flf7.toml ota', which
# holds run.sp and the extracted cells.spice. Not part of CI.
set -eu

source_folder=$(cd "$1" && pwd)
probe=${2:-/tmp/fosic_ota_pole_probe}
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

for file in run.sp cells.spice; do
    if [ ! -f "$source_folder/$file" ]; then
        echo "mirror_wiring.sh: no $file in $source_folder" >&2
        exit 1
    fi
done
mkdir -p "$probe"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$probe/"
cd "$probe"

# the two ends of the follower range, as the deck sets them
low=$(awk '/alter @itune\[dc\] =/ { print $4; exit }' "$source_folder/run.sp")
high=$(awk '/alter @itune\[dc\] =/ { count++; if (count == 2) { print $4; exit } }' "$source_folder/run.sp")
if [ -z "$low" ] || [ -z "$high" ]; then
    echo "mirror_wiring.sh: run.sp sets no follower range" >&2
    exit 1
fi

# the extracted names of the input-drain nets: of each input device's two channel ends, the one
# that is not its well (extraction may name either end first)
drains=$(awk '$1 ~ /^X/ && ($3 == "inp" || $3 == "inn") && / sg13_hv_pmos / { print ($2 == $5) ? $4 : $2 }' "$source_folder/cells.spice" | sort -u)
count=$(echo "$drains" | wc -w)
if [ "$count" -ne 4 ]; then
    echo "mirror_wiring.sh: found $count input-drain nets, not 4" >&2
    exit 1
fi

cp "$source_folder/cells.spice" all.spice
grep -v '^Cw' "$source_folder/cells.spice" > none.spice
awk -v nets="$drains" 'BEGIN { split(nets, list); for (i in list) drain[list[i]] = 1 }
    !($1 ~ /^Cw/ && ($2 in drain || $3 in drain))' "$source_folder/cells.spice" > no_drain_wiring.spice

for variant in all none no_drain_wiring; do
    sed -n '/^\.control/q;p' "$source_folder/run.sp" | sed "s/^\.include cells\.spice/.include $variant.spice/" > $variant.sp
    cat >> $variant.sp <<DECK
.control
set num_threads=1
* top setting: highest code, top of the follower range
alter @itune[dc] = $high
alter @vcs1[dc] = 3.3
alter @vcs0[dc] = 3.3
ac lin 1 1.5meg 1.5meg
let gm = i(vo1p) - i(vo1n)
let top_deg = 180 / pi * ph(gm)
print top_deg
* low end: lowest code, bottom of the follower range
alter @itune[dc] = $low
alter @vcs1[dc] = 0
alter @vcs0[dc] = 0
ac lin 1 1.5meg 1.5meg
let gm = i(vo1p) - i(vo1n)
let low_deg = 180 / pi * ph(gm)
print low_deg
.endc
.end
DECK
    ngspice -b $variant.sp > $variant.log 2>&1 &
done
wait
for variant in all none no_drain_wiring; do
    if grep -qiE "error|failed" $variant.log || ! grep -q "low_deg" $variant.log; then
        echo "mirror_wiring.sh: $variant did not run cleanly, see $probe/$variant.log" >&2
        exit 1
    fi
    echo "$variant: $(grep -E '^(top|low)_deg' $variant.log | tr '\n' ' ')"
done
