"""Corner headers for block benches run outside signoff."""

import argparse
import os
from pathlib import Path

# Process, supply, temperature and passive corner of each named corner
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom"},
    "slow_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot": {"process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low"},
}

# Crossings that the specification's ranges allow, run outside CI before the corners count as closed
CROSSINGS = {
    "slow_cold_high_supply": {"process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot_low_supply": {"process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    "slow_passives_low": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    "fast_passives_high": {"process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"},
}
CORNERS.update(CROSSINGS)


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise SystemExit(f"no sky130A combined models under {folder}")
    return folder


def header(corner, temp=None, vdd=None, mismatch=False, seed=1):
    """Return the model lines of a corner, with optional temperature and supply overrides."""
    point = dict(CORNERS[corner])
    if temp is not None:
        point["temp"] = temp
    if vdd is not None:
        point["vdd"] = vdd
    folder = kit_folder()
    process = point["process"]
    rescap = "res_typical__cap_typical" if point["res"] == "nom" else f"res_{point['res']}__cap_{point['cap']}"
    lines = [
        f"* {corner} temp={point['temp']} vdd={point['vdd']}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {folder}/continuous/parameters_fet_{process}.spice",
        f".include {folder}/continuous/parameters_res_{point['res']}.spice",
        f".include {folder}/continuous/parameters_cap_{point['cap']}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {folder}/continuous/models_{part}.spice")
    lines += [
        f".include {folder}/corners/{process}.spice",
        f".include {folder}/corners/{process}/specialized_cells.spice",
        f".include {folder}/rescap/{rescap}.spice",
        f".include {folder}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {point['temp']}",
        f".param vdd={point['vdd']}",
        ".param vicm=0.9",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write a corner header for a block bench")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(header(args.corner, args.temp, args.vdd, args.mismatch, args.seed))


if __name__ == "__main__":
    main()
