#!/usr/bin/env python3
"""Writes the datasheet's plots from the folders of one signoff run of each configuration."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import convert, fit, model, power, table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CROSSINGS = ("a", "b", "c", "d", "e", "f")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SIZE = (5.2, 3.2)


def printed(path):
    """The 'name = number' lines of a command bench's log."""
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def conversions(run, corner):
    rows = table.read(run / "spec" / "convert" / corner / "convert.tab", convert.COLUMNS)
    plain = sorted((row for row in rows if row["trim"] == 0), key=lambda row: row["d_pf"])
    if len(plain) != len(convert.VALUES_PF):
        raise ValueError(f"{corner}: {len(plain)} conversions at trim 0, expected {len(convert.VALUES_PF)}")
    return plain


def transfer(run, out):
    figure, (codes, errors) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for corner in CORNERS:
        rows = conversions(run, corner)
        values = [row["d_pf"] for row in rows]
        found = [row["code"] for row in rows]
        codes.plot(values, found, "o-", label=corner, markersize=4)
        errors.plot(values, fit.endpoint_errors(values, found), "o-", label=corner, markersize=4)
    codes.set(xlabel="sensor difference (pF)", ylabel="code", title="Transfer")
    errors.axhline(1.5, color="grey", linestyle=":")
    errors.axhline(-1.5, color="grey", linestyle=":")
    errors.set(xlabel="sensor difference (pF)", ylabel="error after endpoint fit (LSB)", title="Code error",
               ylim=(-2, 2))
    for axes in (codes, errors):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=100)
    plt.close(figure)


def energy(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = conversions(run, corner)
        axes.plot([row["d_pf"] for row in rows], [power.energy_pj(row["charge_c"], row["vdd"]) for row in rows],
                  "o-", label=corner, markersize=4)
    axes.set(xlabel="sensor difference (pF)", ylabel="analog energy (pJ)", title="Energy per conversion")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "energy.png", dpi=100)
    plt.close(figure)


def detector(run, crossings_run, out):
    places, below, above = [], [], []
    for folder, names in ((run, CORNERS), (crossings_run, CROSSINGS)):
        for name in names:
            found = printed(folder / "spec" / "detector" / name / "command.log")
            places.append(name)
            below.append(-found["flag_below_lsb"])
            above.append(found["flag_above_lsb"])
    figure, axes = plt.subplots(figsize=SIZE)
    positions = range(len(places))
    axes.bar([p - 0.2 for p in positions], below, width=0.4, label="below the trip point")
    axes.bar([p + 0.2 for p in positions], above, width=0.4, label="above the trip point")
    axes.axhline(0.1, color="grey", linestyle=":")
    axes.axhline(1.0, color="grey", linestyle=":")
    axes.set_xticks(list(positions), places, fontsize=8)
    axes.set(ylabel="flag boundary (LSB)", title="Detector window, extracted core", ylim=(0, 1.1))
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "detector.png", dpi=100)
    plt.close(figure)


def linearity_rows(path):
    # The top code has no width, so its DNL is written as nan and left out of the plot.
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = [dict(zip(header, map(float, line.split()))) for line in lines[1:] if line.strip()]
    if len(rows) != 1023:
        raise ValueError(f"{path} has {len(rows)} codes, not 1023")
    return rows


def linearity(run, out):
    """INL and DNL of the nominal DAC and of the mismatch sample with the largest INL."""
    folder = run / "spec" / "inl"
    samples = sorted(folder.glob("tt_sample_*/linearity.tab"))
    if not samples:
        raise ValueError(f"{folder} holds no mismatch sample")
    worst = max(samples, key=lambda path: max(abs(row["inl_lsb"]) for row in linearity_rows(path)))
    figure, (inl, dnl) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for path, label in ((folder / "tt" / "linearity.tab", "nominal"),
                        (worst, worst.parent.name.replace("tt_sample_", "mismatch sample "))):
        rows = linearity_rows(path)
        inl.plot([row["code"] for row in rows], [row["inl_lsb"] for row in rows], linewidth=0.7, label=label)
        dnl.plot([row["code"] for row in rows[:-1]], [row["dnl_lsb"] for row in rows[:-1]], linewidth=0.7,
                 label=label)
    inl.set(ylabel="INL (LSB)", title="Model INL and DNL at tt, schematic DAC weights")
    dnl.set(xlabel="code", ylabel="DNL (LSB)")
    for axes in (inl, dnl):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=100)
    plt.close(figure)


def parameters(run, corner):
    found = {}
    for line in (run / "spec" / "convert" / corner / "model_parameters.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


def application_figures(run):
    """Sensor common mode and a one-sided sensor on the model fitted at tt, printed for the datasheet."""
    fitted = parameters(run, "tt")
    gains = {}
    for common in (1.9, 2.0, 2.1):
        span = [model.balance(fitted, model.sensor_pair(difference, common)) for difference in (-1, 1)]
        gains[common] = (span[1] - span[0]) / 2
        print(f"gain_at_{common:.1f}_pf = {gains[common]:.2f} codes/pF")
    print(f"gain_change_per_100ff_pct = {(gains[2.1] / gains[2.0] - 1) * 100:.2f}")

    # n held at 2 pF while p moves from 1 to 3 pF
    moves = [-1 + 0.25 * index for index in range(9)]
    codes = [model.balance(fitted, (2.0 + move, 2.0)) for move in moves]
    line = [codes[0] + (codes[-1] - codes[0]) * index / 8 for index in range(9)]
    print(f"one_sided_bow_lsb = {max(abs(code - straight) for code, straight in zip(codes, line)):.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="signoff run folder of signoff/noowattcapsar.toml")
    parser.add_argument("crossings", type=Path, help="signoff run folder of signoff/noowattcapsar_crossings.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    transfer(arguments.run, arguments.out)
    energy(arguments.run, arguments.out)
    detector(arguments.run, arguments.crossings, arguments.out)
    linearity(arguments.run, arguments.out)
    application_figures(arguments.run)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet plots: {error}")
