#!/bin/sh
# Probe of the capacitance on the OTA's four input-drain nets, the diode nodes of the NMOS
# mirrors, on the extracted cell at the top setting. An AC current of 1 A at 100 kHz goes into
# one net at a time, with the differential input at rest, and the net's capacitance is
# Im(I / V) / omega: with all the extracted wiring, and with none, so that the difference is the
# wiring's part and the rest the devices' own (gates, drains and their overlaps).
#   diode_node.sh RUN_FOLDER_OF_SIGNOFF [PROBE_FOLDER]
# RUN_FOLDER_OF_SIGNOFF is one corner's folder of 'signoff sim signoff/flf7.toml ota', which
# holds run.sp and the extracted cells.spice. Not part of CI.
set -eu

source_folder=$(cd "$1" && pwd)
bench=$(cd "$(dirname "$0")" && pwd)
probe=${2:-/tmp/fosic_ota_diode_node}
frequency=100e3
script=diode_node.sh
. "$bench/run_folder.sh"
enter_probe_folder

if [ "$(grep -c '^X1 .* ota$' "$source_folder/run.sp")" -ne 1 ]; then
    echo "diode_node.sh: run.sp has no single instance X1 of the ota" >&2
    exit 1
fi

# the top of the follower range, as the deck sets it, and the input-drain nets
high=$(follower_end 2)
drains=$(input_drains)

cp "$source_folder/cells.spice" all.spice
grep -v '^Cw' "$source_folder/cells.spice" > none.spice

runs=""
for variant in all none; do
    for net in $drains; do
        name=${variant}_$net
        # the probe's current source inside the cell, before its .ends
        awk -v net="$net" '/^\.ends/ && !done { print "Iprobe 0 " net " dc 0 ac 1"; done = 1 } { print }' \
            $variant.spice > $name.spice
        sed -n '/^\.control/q;p' "$source_folder/run.sp" | sed "s/^\.include cells\.spice/.include $name.spice/" > $name.sp
        cat >> $name.sp <<DECK
.control
set num_threads=1
* top setting: highest code, top of the follower range; the input's AC source at rest
alter @itune[dc] = $high
op
let level = v(vdd)
alter @vcs1[dc] = level
alter @vcs0[dc] = level
alter @vid[acmag] = 0
ac lin 1 $frequency $frequency
let admittance = 1 / v(x1.$net)
let node_ff = 1e15 * imag(admittance) / (2 * pi * $frequency)
let conductance_us = 1e6 * real(admittance)
print node_ff conductance_us
.endc
.end
DECK
        ngspice -b $name.sp > $name.log 2>&1 &
        runs="$runs $name"
    done
    wait
done
for name in $runs; do
    if grep -qiE "error|failed" $name.log || ! grep -q "^node_ff" $name.log; then
        echo "diode_node.sh: $name did not run cleanly, see $probe/$name.log" >&2
        exit 1
    fi
    echo "$name: $(grep -E '^(node_ff|conductance_us)' $name.log | tr '\n' ' ')"
done
