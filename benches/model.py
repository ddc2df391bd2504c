#!/usr/bin/env python3
"""The model bench: the corner's block runs, then the link model's figures.

Every figure printed here comes from the link model, built from block runs at this corner (driver,
legs, the pads' and loads' .ac, receiver at both gain settings, delay line, sampler, speed ring, the
receivers' mismatch samples, the ZQ comparator's search) and the channel model. Under signoff it reads
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; outside sign-off it writes its own header
for --corner.
"""

import argparse
import json
import pathlib
import sys
import time as clock

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import zq  # noqa: E402
from model import link  # noqa: E402
from model.spice import SimulationFailed  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--figures", help="also write the bit-level lane's figures to this JSON")
    args = parser.parse_args()
    started = clock.time()
    setting = link.hand_setting(args.corner)
    figures, _ = link.run(setting, zq_search=zq.search, cal1=True)
    print(f"model at {setting.corner}: every figure below is the link model's, from this corner's block runs")
    for key, meaning in link.PRINTED:
        print(f"# {key}: {meaning}")
    for line in link.figure_lines(figures):
        print(line)
    cpu = sum(setting.cpu_s.values())
    def share(test):
        return sum(seconds for name, seconds in setting.cpu_s.items() if test(name))

    print(f"# block CPU s of which mismatch samples {share(lambda name: name.startswith('model_offset_')):.0f}, "
          f"zq search {share(lambda name: name.startswith('zq_')):.0f}, cal 1 {share(lambda name: name.endswith('_cal1')):.0f}")
    print(f"block_cpu_s = {cpu:.4g}")
    print(f"wall_s = {clock.time() - started:.4g}")
    if args.figures:
        command = f"benches/model.py --corner {setting.corner} --figures {args.figures}"
        pathlib.Path(args.figures).write_text(json.dumps(link.bitlane_figures(figures, setting.corner, command), indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, link.ModelError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
