# What the probes of this folder read from one corner's run folder of
# 'signoff sim signoff/flf7.toml ota'; sourced with script, the probe's name, source_folder and
# probe, its own folder, set. Each function stops the probe with its reason on what it cannot read.

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

# the run folder's deck and extracted cells, then into the probe's folder with the kit's .spiceinit
enter_probe_folder() {
    for file in run.sp cells.spice; do
        if [ ! -f "$source_folder/$file" ]; then
            echo "$script: no $file in $source_folder" >&2
            exit 1
        fi
    done
    mkdir -p "$probe"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$probe/"
    cd "$probe"
}

# the follower current that the deck's Nth 'alter @itune' sets: 1 the low end, 2 the top
follower_end() {
    value=$(awk -v n="$1" '/alter @itune\[dc\] =/ { count++; if (count == n) { print $4; exit } }' "$source_folder/run.sp")
    if [ -z "$value" ]; then
        echo "$script: run.sp sets no follower range" >&2
        exit 1
    fi
    echo "$value"
}

# the extracted names of the input-drain nets: of each input device's two channel ends, the one
# that is not its well (extraction may name either end first)
input_drains() {
    found=$(awk '$1 ~ /^X/ && ($3 == "inp" || $3 == "inn") && / sg13_hv_pmos / { print ($2 == $5) ? $4 : $2 }' \
        "$source_folder/cells.spice" | sort -u)
    count=$(echo "$found" | wc -w)
    if [ "$count" -ne 4 ]; then
        echo "$script: found $count input-drain nets, not 4" >&2
        exit 1
    fi
    echo "$found"
}
