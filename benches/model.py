#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model.py   block runs, model runs and loop model at one corner
# ------------------------------------------------------------------------

import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockruns
import loopdeck as deck
import modelruns


def report_blocks(blocks):
    for name, value in blocks.ladder.items():
        print(f"{name}_v = {value:.4f}")
    for (gear, branch, code), current in sorted(blocks.currents.items()):
        print(f"i_{branch}_{gear}_{code}_ua = {current * 1e6:.3f}")
    print(f"r_wide_kohm = {blocks.r_wide / 1e3:.3f}")
    print(f"r_narrow_kohm = {blocks.r_narrow / 1e3:.3f}")
    print(f"c1_pf = {blocks.c1 * 1e12:.3f}")
    print(f"c2_pf = {blocks.c2 * 1e12:.4f}")
    print(f"pfd_reset_delay_ps = {blocks.pfd_reset_delay * 1e12:.1f}")
    print(f"window_lead_ns = {blocks.window_lead * 1e9:.3f}")
    print(f"window_lag_ns = {blocks.window_lag * 1e9:.3f}")
    print(f"div_delay_ps = {blocks.div_delay * 1e12:.1f}")
    for band in blockruns.BANDS:
        low, high = blocks.frequencies[band][0], blocks.frequencies[band][-1]
        print(f"band{band}_f_low_mhz = {low / 1e6:.2f}")
        print(f"band{band}_f_high_mhz = {high / 1e6:.2f}")


def report_rings(rings):
    for ratio, ring in rings.items():
        print(f"n{ratio}_ring_tone_mhz = {ring['tone'] / 1e6:.4f}")
        print(f"n{ratio}_ring_lag_deg = {ring['lag_deg']:.3f}")
        print(f"n{ratio}_ring_lag_measured = {ring['measured']}")
        if ring["measured"]:
            print(f"n{ratio}_ring_gain_mhz_per_v = {ring['gain'] / 1e6:.2f}")
        print(f"n{ratio}_ring_c_vctrl_pf = {ring['c_vctrl'] * 1e12:.4f}")
    print("ring lag: measured where n<N>_ring_lag_measured = 1, and elsewhere the delay and load "
          "interpolated linearly in N, the lag taken at that N's own crossing")
    print(f"ring_lag_max_deg = {max(ring['lag_deg'] for ring in rings.values()):.3f}")
    print(f"ring_lag_cpu_min = {sum(ring['cpu_s'] for ring in rings.values()) / 60:.2f}")


def report_loop(cals, per_ratio, relocks, result):
    for ratio, (cal, _, failures) in cals.items():
        loop = per_ratio[ratio]
        print(f"n{ratio}_band = {cal['band']}")
        print(f"n{ratio}_code = {cal['code']}")
        print(f"n{ratio}_vlock_v = {cal['vlock']:.4f}")
        print(f"n{ratio}_kvco_mhz_per_v = {loop['kvco'] / 1e6:.2f}")
        print(f"n{ratio}_lock_us = {cal['lock_us']:.3f}")
        print(f"n{ratio}_bw_narrow_mhz = {loop['bw_narrow'] / 1e6:.4f}")
        print(f"n{ratio}_pm_narrow_deg = {loop['pm_narrow']:.2f}")
        print(f"n{ratio}_bw_wide_mhz = {loop['bw_wide'] / 1e6:.4f}")
        print(f"n{ratio}_pm_wide_deg = {loop['pm_wide']:.2f}")
        print(f"n{ratio}_bw_middle_mhz = {loop['bw_middle'] / 1e6:.4f}")
        print(f"n{ratio}_pm_middle_deg = {loop['pm_middle']:.2f}")
        print(f"n{ratio}_gain_error_pct = {loop['gain_error']:.2f}")
        print(f"n{ratio}_c2_pf = {loop['c2'] * 1e12:.4f}")
        print(f"n{ratio}_assert_failures = {failures}")
    for (first, second), step in relocks.items():
        print(f"relock_{first}_to_{second}_us = {step['us']:.3f}")
        print(f"relock_{first}_to_{second}_band_change = {int(step['kind'] == 'outside')}")
    for name in ("cal_failures", "relock_failures", "band_changes", "band_change_failures",
                 "bw_narrow_min_mhz", "bw_narrow_max_mhz",
                 "pm_narrow_min_deg", "pm_wide_min_deg", "relock_max_us", "gain_error_max_pct"):
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


def main():
    start = time.time()
    corner = deck.Corner.from_environment()
    folder = corner.folder

    # ---------------------------------------------------------------- block runs
    blocks = blockruns.run_blocks(corner, folder / "blocks")
    report_blocks(blocks)
    params = folder / "params.txt"
    params.write_text(modelruns.parameter_lines(
        blocks, f"levelgear model parameters from the model bench's block runs at {corner.name}"))

    # ---------------------------------------------------------------- model runs
    program = modelruns.build_model(folder / "model")
    cals, steps = modelruns.model_runs(program, params, folder / "model")

    # ---------------------------------------------------------------- ring lag
    rings = modelruns.ring_lags(corner, folder / "lag", blocks, cals)
    report_rings(rings)

    # ---------------------------------------------------------------- loop model
    result, per_ratio, relocks = modelruns.figures(blocks, cals, steps, rings)
    report_loop(cals, per_ratio, relocks, result)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_min = {(time.time() - start) / 60:.2f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    deck.run_bench(main, "model")
