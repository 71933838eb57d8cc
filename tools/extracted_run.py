"""Copy of the project whose locked rows run the drawn cells from their extraction."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIG = "signoff/saptrimlowpass.toml"
CORE = "signoff/saptrimlowpass_core.toml"


def drawn_cells():
    """Leaf cells that the core configuration draws, every one but the assembly."""
    with open(ROOT / CORE, "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    return [cell["name"] for cell in cells if cell["name"] != "sapt_biquad_a"]


def main():
    parser = argparse.ArgumentParser(description="Make a copy of the project that signs off on the extracted cells")
    parser.add_argument("--to", default=str(ROOT / "build" / "extracted_run"))
    args = parser.parse_args()
    copy = Path(args.to)

    # copy the tracked sources and the drawn layouts
    if copy.exists():
        shutil.rmtree(copy)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    shutil.copytree(ROOT / "build" / "layout", copy / "build" / "layout")
    (copy / CORE).unlink()

    # give every drawn cell its layout key
    config = (copy / CONFIG).read_text()
    cells = drawn_cells()
    for cell in cells:
        pattern = rf'(\[\[cell\]\]\nname = "{cell}"\nschematic = "[^"]+"\n)'
        config, count = re.subn(pattern, rf'\1layout = "build/layout/{cell}.gds"\n', config)
        if count != 1:
            raise SystemExit(f"no [[cell]] entry for {cell} in {CONFIG}")
    (copy / CONFIG).write_text(config)

    # write the wire loads that go with it
    subprocess.run([sys.executable, "-m", "trim.wire_loads"], cwd=copy, check=True)
    print(f"extracted copy in {copy} with layout keys for {', '.join(cells)}")
    print(f"run: cd {copy} && signoff run {CONFIG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
