"""Typical-corner figures of every bench"""

import concurrent.futures
import os
import subprocess
import sys

from . import hand, kit

# Plain decks with the conditions of their rows
PLAIN = [
    ("regulation", {}),
    ("wakeup", {}),
    ("wakeup_heavy", {}),
    ("peak", {}),
    ("loadstep", {}),
    ("release", {}),
    ("loop", {}),
    ("shutdown", {"temp": 85, "vdd": 1.95}),
    ("psrr", {}),
    ("amplifier", {}),
    ("power_good", {}),
]
COMMANDS = [("dose", "tt"), ("dose", "dose"), ("refstart", "tt"), ("refstart", "dose")]
SHOWN = {"vout", "iq_ua", "boost_ua", "floor_ua", "clamp_ua", "t_wake_us", "t_wake_light_us", "t_wake_heavy_us", "vout_min_light",
         "vout_peak", "vout_peak_light", "vout_release", "pm_middle_deg", "undershoot_mv",
         "overshoot_mv", "pg_min", "pm_deg", "ishdn_ua", "psrr_db", "offset_mv", "tail_v", "a0_db", "p1_hz",
         "p2_hz", "fu_hz", "pg_early_max", "pg_rise_vout", "pg_fall_vout", "t_start_us", "dose_pfets_altered"}


def plain(name, conditions):
    log, _ = hand.run(kit.ROOT / "tb" / f"{name}.sp", "tt", vdd=conditions.get("vdd"), temp=conditions.get("temp"))
    return f"{name} (tt)", kit.all_values(log)


def command(name, corner):
    done = subprocess.run([sys.executable, "-m", "lias.benches", name], capture_output=True, text=True,
                          cwd=kit.ROOT, env=dict(os.environ, LIAS_CORNER=corner))
    if done.returncode != 0:
        raise RuntimeError(f"bench {name} at {corner} failed: {done.stderr.strip()}")
    return f"{name} ({corner})", kit.all_values(done.stdout)


def main():
    # Run the benches, a few at a time
    workers = max(1, min(4, (os.cpu_count() or 2) - 1))
    print(f"running {len(PLAIN) + len(COMMANDS)} typical benches on {workers} workers", file=sys.stderr)
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(plain, *entry) for entry in PLAIN] + [pool.submit(command, *entry) for entry in COMMANDS]
        results = []
        for job in jobs:
            try:
                results.append(job.result())
            except (RuntimeError, OSError) as error:
                print(f"error: {error}", file=sys.stderr)
                failed += 1

    # Print the table, schematic figures only
    print(f"{'bench':<20} {'figure':<20} value (schematic)")
    for bench, found in results:
        for name, values in found.items():
            if name in SHOWN:
                print(f"{bench:<20} {name:<20} " + ", ".join(f"{value:.4g}" for value in values))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
