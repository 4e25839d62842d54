#!/usr/bin/env python3

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss", "tt", "ff")
VTUNE = (0.2, 0.7, 1.2)
TUNE_FIGURES = ("f_mhz_low", "f_mhz_mid", "f_mhz_high")
FIGURE = dict(figsize=(6.0, 3.6), dpi=100)


class Missing(Exception):
    pass


def printed(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log.read_text(), re.M)
    if not values:
        raise Missing(f"{log} prints no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise Missing(f"{log} prints {name} = {values[-1]}, which is not a number")
    return value


def netlists(folder):
    """Say which cells of a run were simulated from extraction, from the run's cells.spice."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise Missing(f"{cells} is missing")
    text = cells.read_text()
    extracted = re.findall(r"^\* (\w+), extracted by the project$", text, re.M)
    others = [name for name in re.findall(r"^\.subckt (julbar\w*)", text, re.M | re.I) if name not in extracted]
    if not extracted:
        return "schematic"
    if not others:
        return "extracted layout"
    blocks = ", ".join(sorted(name.removeprefix("julbar_") for name in extracted))
    return f"extracted layout of {blocks}, schematic of the other blocks"


def run_name(folder, log):
    stamp = time.strftime("%Y-%m-%d %H:%M", time.localtime(log.stat().st_mtime))
    return f"{folder}, {stamp}"


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not (folder / "run.log").exists():
        raise Missing(f"{folder / 'run.log'} is missing; run the {bench} bench at {corner} first")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# FREQUENCY AGAINST VTUNE

def tune_plot(run, out):
    folders = {corner: bench_folder(run, "tune", corner) for corner in CORNERS}
    kinds = {netlists(folder) for folder in folders.values()}
    if len(kinds) != 1:
        raise Missing(f"the tune runs in {run} mix netlists: {sorted(kinds)}")
    figure, axes = plt.subplots(**FIGURE)
    for corner, folder in folders.items():
        frequency = [printed(folder / "run.log", name) for name in TUNE_FIGURES]
        axes.plot(VTUNE, frequency, "o-", label=corner)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(title="corner", loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.set_title(f"Frequency from the tune bench\n{kinds.pop()}\n{run_name(run, folders['tt'] / 'run.log')}", fontsize=8)
    save(figure, out / "frequency_vtune.png")


# WAKE TRANSIENT

def wake_plot(run, out):
    folder = bench_folder(run, "wake", "tt")
    table = folder / "wake_envelope.txt"
    if not table.exists():
        raise Missing(f"{table} is missing; the wake deck writes it at the end of its control block")
    rows = table.read_text().split("\n")
    if rows[0].split() != ["time", "tank_max", "tank_min", "pd", "clk_ok"]:
        raise Missing(f"{table} does not start with the header time tank_max tank_min pd clk_ok")
    data = []
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        try:
            values = [float(word) for word in row.split()]
        except ValueError:
            values = [math.nan]
        if not all(map(math.isfinite, values)):
            raise Missing(f"{table} line {number} is not numbers")
        if len(values) != 5:
            raise Missing(f"{table} line {number} has {len(values)} columns")
        data.append(values)
    if len(data) < 10:
        raise Missing(f"{table} holds only {len(data)} rows")
    seconds, tank_max, tank_min, pd, clk_ok = zip(*data)

    # time from the falling edge of PD
    half = 0.5 * max(pd)
    start = next((t for t, level in zip(seconds, pd) if level < half), None)
    if start is None:
        raise Missing(f"PD never falls in {table}")
    micro = [(t - start) * 1e6 for t in seconds]
    t_ok = printed(folder / "run.log", "t_ok_us")

    figure, axes = plt.subplots(**FIGURE)
    axes.fill_between(micro, tank_min, tank_max, color="tab:blue", alpha=0.5, lw=0, label="TANK")
    axes.set_xlabel("time after PD falls (us)")
    axes.set_ylabel("TANK (V)")
    logic = axes.twinx()
    logic.plot(micro, clk_ok, color="tab:red", lw=1.2, label="CLK_OK")
    logic.set_ylabel("CLK_OK (V)")
    logic.set_ylim(-0.1, 2.1)
    axes.axvline(t_ok, color="grey", ls=":", lw=1)
    handles = axes.get_legend_handles_labels()[0] + logic.get_legend_handles_labels()[0]
    axes.legend(handles, ["TANK", "CLK_OK"], loc="upper left", fontsize=8)
    axes.set_xlim(min(micro), max(micro))
    axes.grid(True, alpha=0.3)
    axes.set_title(f"Wake bench at tt, CLK_OK at {t_ok:.2f} us\n{netlists(folder)}\n{run_name(run, folder / 'run.log')}", fontsize=8)
    save(figure, out / "wake_transient.png")


# PHASE NOISE

def read_curve(path):
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["offset_hz", "l_dbc_hz"]:
            raise Missing(f"{path} does not start with the header offset_hz,l_dbc_hz")
        curve = []
        for number, row in enumerate(reader, 2):
            try:
                offset, level = map(float, row)
            except ValueError:
                offset = level = math.nan
            if not (math.isfinite(offset) and math.isfinite(level)):
                raise Missing(f"{path} line {number} is not two numbers")
            curve.append((offset, level))
    if len(curve) < 2 or any(offset <= 0 for offset, _ in curve):
        raise Missing(f"{path} needs two or more rows with positive offsets")
    return sorted(curve)


def level_at(curve, offset):
    for (low, low_level), (high, high_level) in zip(curve, curve[1:]):
        if low <= offset <= high:
            share = math.log(offset / low) / math.log(high / low) if high > low else 0.0
            return low_level + share * (high_level - low_level)
    raise Missing(f"the curve from {curve[0][0]:g} to {curve[-1][0]:g} Hz does not reach {offset:g} Hz")


def phase_noise_plot(run, out):
    files = sorted((Path(run) / "spec" / "model").glob("*/pn_curve.csv"))
    if not files:
        raise Missing(f"no pn_curve.csv under {Path(run) / 'spec' / 'model'}; the model bench has not run there")
    curves = {path.parent.name: read_curve(path) for path in files}

    # worst corner: highest L(fm) at 1 MHz
    corner = max(curves, key=lambda name: level_at(curves[name], 1e6))
    chosen = Path(run) / "spec" / "model" / corner / "pn_curve.csv"
    offsets, levels = zip(*curves[corner])
    figure, axes = plt.subplots(**FIGURE)
    axes.semilogx(offsets, levels, color="tab:blue")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(fm) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(f"Phase noise from the model at {corner}, the worst of {', '.join(curves)} at 1 MHz"
                   f"\n{run_name(run, chosen)}", fontsize=8)
    save(figure, out / "phase_noise.png")


# SCHEMATIC

# ImageMagick's own SVG reader stops on xschem's style classes after a few hundred elements, so
# each element gets its layer's style written into it.
def schematic(svg, png):
    text = Path(svg).read_text()
    styles = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text)}
    if not styles:
        raise Missing(f"{svg} holds no xschem layer styles")
    text = re.sub(r"<style.*?</style>", "", text, flags=re.S)

    def inline(match):
        element = match.group(0)
        layer = re.search(r' class="(l\d+)"', element)
        if not layer:
            return element
        extra = re.search(r' style="([^"]*)"', element)
        element = element.replace(layer.group(0), "").replace(extra.group(0), "") if extra else element.replace(layer.group(0), "")
        style = styles[layer.group(1)] + (" " + extra.group(1) if extra else "")
        return element.replace(" ", f' style="{style}" ', 1)

    text = re.sub(r"<[a-z]+ [^>]*>", inline, text).replace("<text ", '<text font-family="DejaVu Sans" ')
    fixed = Path(svg).with_suffix(".inline.svg")
    fixed.write_text(text)
    subprocess.run(["magick", "-font", "DejaVu-Sans", f"MSVG:{fixed}", "-background", "white", "-flatten",
                    "-colors", "16", f"PNG8:{png}"], check=True)
    fixed.unlink()
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/julbar", help="folder of a signoff run of signoff/julbar.toml")
    parser.add_argument("--tune", help="run folder for the tune bench, in place of --run")
    parser.add_argument("--wake", help="run folder for the wake bench, in place of --run")
    parser.add_argument("--model", help="run folder for the model bench, in place of --run")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files")
    parser.add_argument("--without-phase-noise", action="store_true", help="draw the other plots when the model has not run")
    parser.add_argument("--schematic", nargs=2, metavar=("SVG", "PNG"), help="only turn an xschem SVG into a PNG")
    args = parser.parse_args()

    try:
        if args.schematic:
            schematic(*args.schematic)
            return 0
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        tune_plot(args.tune or args.run, out)
        wake_plot(args.wake or args.run, out)
        if args.without_phase_noise:
            print("phase noise plot not drawn (--without-phase-noise)")
        else:
            phase_noise_plot(args.model or args.run, out)
    except (Missing, OSError, subprocess.CalledProcessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
