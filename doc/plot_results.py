#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
SIZE = (6.4, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def read_table(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing bench output {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    if not rows:
        raise PlotError(f"no data in {path}")
    columns = list(zip(*rows))
    return {name: list(column) for name, column in zip(header, columns)}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# Power-up at slow and fast for both ramps
def power_up(spec, out, run):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for axis, ramp in zip(axes, ["10", "1000"]):
        for corner in ["slow", "fast"]:
            table = read_table(os.path.join(spec, "power_up", f"{corner}_ramp_us_{ramp}", "power_up.dat"))
            time_us = [t * 1e6 for t in table["time"]]
            vref = table["v(vref)"]
            peak = max(vref)
            axis.plot(time_us, vref, color=COLOURS[corner], label=f"{corner}, peak {peak:.3f} V")
            axis.plot(time_us, table["v(supply)"], color=COLOURS[corner], linestyle=":", linewidth=0.8)
        axis.set_title(f"{ramp} us supply ramp")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("VREF, supply dotted (V)")
        axis.set_ylim(0, 1.4)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="lower right")
    figure.suptitle(f"Power-up, extracted core and amplifier ({run})", fontsize=9)
    save(figure, os.path.join(out, "power_up.png"))


# VREF against temperature at the three corners
def tempco(spec, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(os.path.join(spec, "tempco", corner, "tempco.dat"))
        axis.plot(table["temp-sweep"], [v * 1e3 for v in table["v(vref)"]], marker="o", markersize=3,
                  color=COLOURS[corner], label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title(f"VREF against temperature ({run})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, os.path.join(out, "tempco.png"))


# Supply rejection against frequency
def psrr(spec, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(os.path.join(spec, "psrr", corner, "psrr.dat"))
        axis.semilogx(table["frequency"], table["rejection"], color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"Supply rejection at VREF ({run})", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, os.path.join(out, "psrr.png"))


# Loop gain and phase
def loop(spec, out, run):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for corner in CORNERS:
        table = read_table(os.path.join(spec, "loop", corner, "loop.dat"))
        gain.semilogx(table["frequency"], table["loop_db"], color=COLOURS[corner], label=corner)
        phase.semilogx(table["frequency"], table["loop_phase"], color=COLOURS[corner], label=corner)
    gain.axhline(0, color="black", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title(f"Loop gain at PG ({run})", fontsize=9)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, os.path.join(out, "loop.png"))


# Monte Carlo spread of VREF
def monte_carlo(spec, out, run):
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    with open(path) as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "mc_vref"]
    if not values:
        raise PlotError(f"no mc_vref values in {path}")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist([v * 1e3 for v in values], bins=16, color="tab:blue", edgecolor="black")
    for limit in (571.4, 628.4):
        axis.axvline(limit, color="tab:red", linestyle="--")
    axis.set_xlabel("VREF (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"VREF of {len(values)} mismatch samples, slow, 1 ms ramp ({run})", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, os.path.join(out, "monte_carlo.png"))


# Test sequence of the controller on the transistors
def test_sequence(spec, out, run):
    table = read_table(os.path.join(spec, "ctrl_cosim", "tt", "ctrl_cosim.dat"))
    time_us = [t * 1e6 for t in table["time"]]
    figure, axis = plt.subplots(figsize=(SIZE[0] * 1.4, SIZE[1]))
    axis.plot(time_us, table["v(en)"], color="tab:gray", label="EN")
    axis.plot(time_us, [v + 1.5 for v in table["v(injoff)"]], color="tab:orange", label="INJ_OFF (offset 1.5 V)")
    axis.plot(time_us, [v + 3.0 for v in table["v(ready)"]], color="tab:green", label="READY (offset 3 V)")
    axis.plot(time_us, table["v(vref)"], color="tab:blue", label="VREF")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Controller test sequence at tt, on the transistors ({run})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(figure, os.path.join(out, "test_sequence.png"))


PLOTS = {"power_up": power_up, "tempco": tempco, "psrr": psrr, "loop": loop,
         "monte_carlo": monte_carlo, "test_sequence": test_sequence}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a sign-off run, such as build/signoff/arcrest/spec")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    parser.add_argument("--run", required=True, help="run named on each plot, such as '.ci/run at abc1234'")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="draw these plots alone")
    arguments = parser.parse_args()
    try:
        for name in arguments.only or PLOTS:
            PLOTS[name](arguments.spec, arguments.out, arguments.run)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
