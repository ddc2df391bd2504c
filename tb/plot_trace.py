"""Plots a training trace: the receivers' DAC codes and the strobe delay code against clk100 cycles."""

import csv
import pathlib


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    needed = ["cycle", "dly"] + [f"dac{r}" for r in range(9)]
    missing = [key for key in needed if key not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    return {key: [int(row[key]) for row in rows] for key in rows[0]}


def plot_trace(csv_path, png_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = read_trace(csv_path)
    figure, (dac_axis, delay_axis) = plt.subplots(2, 1, figsize=(6.0, 3.8), sharex=True, dpi=100)
    for receiver in range(8):
        dac_axis.step(trace["cycle"], trace[f"dac{receiver}"], where="post", linewidth=0.7, color="tab:blue",
                      alpha=0.6, label="data receivers 0-7" if receiver == 0 else None)
    dac_axis.step(trace["cycle"], trace["dac8"], where="post", linewidth=0.9, color="black", label="strobe receiver")
    dac_axis.set_ylabel("DAC code")
    dac_axis.set_ylim(-4, 131)
    dac_axis.legend(loc="upper right", fontsize=7, frameon=False)
    delay_axis.step(trace["cycle"], trace["dly"], where="post", linewidth=0.8, color="tab:red",
                    label="strobe delay code")
    delay_axis.set_ylabel("delay code")
    delay_axis.set_xlabel("clk100 cycle")
    delay_axis.set_ylim(-2, 65)
    delay_axis.legend(loc="upper left", fontsize=7, frameon=False)
    for axis in (dac_axis, delay_axis):
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    figure.suptitle(str(title), fontsize=8)
    figure.tight_layout()
    pathlib.Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path)
    plt.close(figure)
