"""Probe of the OTA bench's low-end distortion on the schematic at tt: the bench as built, a
1 kHz tone in place of 10 kHz, and follower floors of 3 nA and 10 nA in place of 1 nA.

    .venv/bin/python benches/ota_char_probes/tone_and_floor.py [RUN_FOLDER [SIZING]]

Run from the project's root with PDK_ROOT set; RUN_FOLDER defaults to /tmp/fosic_ota_probe and
SIZING to build/flf7/sizing.json, which fosic size writes.
Each variant runs in its own folder, one ngspice thread each, and the figures of the bench's
script are printed per variant. Not part of CI: the four runs take about a minute each.
"""

import copy
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fosic import benches, design, ota_bench, sizing, xschem  # noqa: E402
from fosic.cli import kit_root  # noqa: E402

HEADER = ".lib cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n.include ../ota.spice\n"
VARIANTS = {"as_built": (10e3, None), "tone_1khz": (1e3, None),
            "floor_3na": (10e3, 3.0), "floor_10na": (10e3, 10.0)}


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "/tmp/fosic_ota_probe")
    sizes = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "flf7" / sizing.FILE
    loaded = design.sized(design.load(ROOT / "designs" / "flf7.toml"), sizing.read_devices(sizes))
    kit = kit_root(loaded["kit"])
    run.mkdir(parents=True, exist_ok=True)
    xschem.write_ota(loaded, run / "xschem", source="designs/flf7.toml")
    xschem.netlist(run / "xschem" / f"{xschem.CELL}.sch", run / "ota.spice", kit)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")

    jobs = {}
    for name, (tone_hz, floor_na) in VARIANTS.items():
        variant = copy.deepcopy(loaded)
        if floor_na is not None:
            variant["ota"]["follower_range_na"][0] = floor_na
        benches.OTA_TONE_HZ = tone_hz
        title, body = benches.ota_char(variant, "designs/flf7.toml").split("\n", 1)
        folder = run / name
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(f"{title}\n{HEADER}{body}")
        (folder / "settings.json").write_text(benches.ota_settings(variant, "designs/flf7.toml"))
        shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
        log = open(folder / "run.log", "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT), tone_hz, variant)

    failed = False
    for name, (job, tone_hz, variant) in jobs.items():
        if job.wait() != 0:
            print(f"{name}: ngspice failed, see {run / name / 'run.log'}")
            failed = True
            continue
        settings = {"tone_hz": tone_hz, "pole_at_hz": benches.OTA_PHASE_AT_HZ,
                    "tone_points": benches.OTA_TONE_PERIODS * benches.OTA_TONE_STEPS + 1,
                    "full_scale_a": 2 * benches.OTA_THD_MODULATION * variant["ota"]["branch_ua"] * 1e-6}
        try:
            result = ota_bench.figures(settings, run / name)
        except ota_bench.MeasureError as error:
            print(f"{name}: {error}")
            failed = True
            continue
        print(f"{name}: gm_min_us {result['gm_min_us']:.4g}, thd_low_pct {result['thd_low_pct']:.3g}, "
              f"thd_top_pct {result['thd_top_pct']:.3g}, pole_low_mhz {result['pole_low_mhz']:.3g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
