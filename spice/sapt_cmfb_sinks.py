"""CMFB sink subcircuits"""

import re
from pathlib import Path

NETLIST = Path(__file__).with_name("sapt_cmfb.spice")
FINGERS = (13, 36, 50)


def sink(fingers):
    lines = [f"* {fingers} fingers a side, interleaved as drawn", f".subckt sapt_cmfb_sink_{fingers} vss np nn vg vc"]
    for index in range(1, fingers + 1):
        lines.append(f"xp{index} vss np vg vc sapt_cmfb_finger")
        lines.append(f"xn{index} vss nn vg vc sapt_cmfb_finger")
    lines.append(f".ends sapt_cmfb_sink_{fingers}")
    return "\n".join(lines) + "\n"


def main():
    text = NETLIST.read_text()
    block = "\n".join(sink(fingers) for fingers in FINGERS)
    pattern = re.compile(r"\* 13 fingers a side.*?\.ends sapt_cmfb_sink_50\n", re.S)
    if not pattern.search(text):
        raise SystemExit(f"no sink subcircuits found in {NETLIST}")
    NETLIST.write_text(pattern.sub(lambda _: block, text, count=1))
    print(f"wrote sapt_cmfb_sink_{'/'.join(map(str, FINGERS))} into {NETLIST.name}")


if __name__ == "__main__":
    main()
