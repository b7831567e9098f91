#!/bin/sh
# Probe of the OTA's excess phase on the extracted cell: the phase of Gm at 1.5 MHz at both
# tuning ends, with all wiring capacitance, with none, and without the wiring capacitance on the
# four input-drain nets (the gates of the NMOS mirrors).
#   mirror_wiring.sh RUN_FOLDER_OF_SIGNOFF [PROBE_FOLDER]
# RUN_FOLDER_OF_SIGNOFF is one corner's folder of 'signoff sim signoff/flf7.toml ota', which
# holds run.sp and the extracted cells.spice. Not part of CI.
set -eu

source_folder=$(cd "$1" && pwd)
bench=$(cd "$(dirname "$0")" && pwd)
probe=${2:-/tmp/fosic_ota_pole_probe}
script=mirror_wiring.sh
. "$bench/run_folder.sh"
enter_probe_folder

# the two ends of the follower range, as the deck sets them, and the input-drain nets
low=$(follower_end 1)
high=$(follower_end 2)
drains=$(input_drains)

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
