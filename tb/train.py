#!/usr/bin/env python3
"""Trains the logic top on the model's bit-level lane at one corner's figures and writes the codes.

    build/venv/bin/python tb/train.py --figures F.json --out codes.json [--workdir DIR]
"""

import argparse
import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent

try:
    import cocotb
except ImportError:  # the command line below still reports it
    cocotb = None

TRAIN_LIMIT_CYCLES = 12_000

if cocotb is not None:
    from cocotb.triggers import ClockCycles, ReadOnly

    @cocotb.test()
    async def train_once(dut):
        """One training from reset at the figures in TRAIN_FIGURES; codes to TRAIN_OUT. The training
        must then hold as the logic bench's cases hold it: ZQ codes at the model replica's crossing,
        every DAC code inside its quiet-line window, and PRBS7 core traffic without error."""
        sys.path.insert(0, str(ROOT))
        from model.bitlane import BitLane
        from tb.lane_glue import Apb, LaneLoop, split
        from tb.test_couple import check_zq, flags, outside_windows, traffic

        lane = BitLane.from_json(os.environ["TRAIN_FIGURES"], seed=int(os.environ.get("TRAIN_SEED", "1")))
        dut.rst_n.value = 0
        dut.tx_word.value = 0
        dut.maint_req.value = 0
        loop = LaneLoop(dut, lane)
        apb = Apb(dut)
        await ClockCycles(dut.clk100, 8)
        dut.rst_n.value = 1
        loop.start()
        await apb.write(0x00, 1)
        start = loop.calls // 2
        await ClockCycles(dut.clk100, 4)
        cycles = None
        for step in range(0, TRAIN_LIMIT_CYCLES, 10):
            if int(dut.busy.value) == 0:
                cycles = loop.calls // 2 - start
                break
            await ClockCycles(dut.clk100, 10)
        await ReadOnly()
        codes = {
            "drv_pd": int(dut.drv_pd.value),
            "term_pu": int(dut.term_pu.value),
            "dac": split(int(dut.dac.value), 9, 7),
            "delay": int(dut.dly.value),
            "cal": int(dut.cal.value),
            "zq_err": int(dut.zq_err.value),
            "strobe_err": int(dut.strobe_err.value),
            "train_err": int(dut.train_err.value) if cycles is not None else 1,
            "cycles": cycles if cycles is not None else TRAIN_LIMIT_CYCLES,
        }
        out = pathlib.Path(os.environ["TRAIN_OUT"])
        out.write_text(json.dumps(codes, indent=1) + "\n")
        assert cycles is not None, f"training still busy after {TRAIN_LIMIT_CYCLES} cycles"

        # the training's own checks, on the same lane
        check_zq(dut, lane, await flags(dut))
        stale = outside_windows(lane, codes["dac"])
        assert not stale, f"codes outside their quiet-line windows: {stale}"
        errors, bits, invalid, _ = await traffic(dut)
        dut._log.info("traffic after training: %d errors in %d bits, %d invalid words", errors, bits, invalid)
        assert errors == 0 and invalid == 0, f"{errors} bit errors, {invalid} invalid words after training"
        codes.update(traffic_bits=bits, traffic_errors=errors)
        out.write_text(json.dumps(codes, indent=1) + "\n")


def passed(results):
    """True when the results file holds exactly one case and it passed."""
    cases = ElementTree.parse(results).getroot().iter("testcase")
    outcomes = [case.find("failure") is None and case.find("error") is None for case in cases]
    if len(outcomes) != 1:
        raise RuntimeError(f"{results}: {len(outcomes)} cases, expected one")
    return outcomes[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--figures", required=True, type=pathlib.Path)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--workdir", type=pathlib.Path, default=ROOT / "build" / "logic" / "train")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    if cocotb is None:
        sys.exit("cocotb is not installed in this Python")
    if not args.figures.exists():
        sys.exit(f"no figures file {args.figures}")

    sys.path.insert(0, str(ROOT))
    from tb import build

    workdir = args.workdir.resolve()
    out = args.out.resolve()
    if out.exists():
        out.unlink()
    runner = build.cocotb_runner(workdir / "sim")
    results = build.run_cocotb(runner, workdir / "sim", workdir / "run", "tb.train", "train_once",
                               {"TRAIN_FIGURES": str(args.figures.resolve()), "TRAIN_OUT": str(out),
                                "TRAIN_SEED": str(args.seed)})
    if not results.exists() or not out.exists():
        sys.exit("the training run wrote no results")
    codes = json.loads(out.read_text())
    print(json.dumps(codes))
    if not passed(results):
        sys.exit("the training run failed")


if __name__ == "__main__":
    main()
