#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from touchstone import CONFIG, ROOT, describe_cells, run_folder, shown, sweep_network  # noqa: E402

import iip3_post  # noqa: E402
import wake_post  # noqa: E402
from sp_post import mu_factor  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND_HZ = (915e6, 927.75e6)
GDS = ROOT / "build" / "gds" / "fogwake_core.gds"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
LARGEST_BYTES = 150_000
DPI = 100
checkout = ""  # set by main from --checkout
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:orange", "tab:green", "tab:red"]))


# RUNS AND CAPTIONS

# A plain signoff sim of a bench that an lp row uses also runs it at low_power = 1, in a folder
# of its own beside the corner's
LP = "_low_power_1"
NEEDED = [(bench, corner) for corner in CORNERS for bench in ("ac", "noise", "sp", "sp_package")]
NEEDED += [("wake", "tt"), ("iip3", "tt")]
NEEDED_LP = [(bench, corner) for corner in CORNERS for bench in ("ac", "noise", "sp", "sp_package")]
NEEDED_LP += [("wake", "tt")]


def check_inputs(runs):
    """Fail before drawing anything when a run folder or the GDS is missing."""
    missing = [f"{bench}_{corner}" for bench, corner in NEEDED
               if not (runs / f"{bench}_{corner}" / "spec" / bench / corner).is_dir()]
    missing += [f"{bench}_{corner} in lp" for bench, corner in NEEDED_LP
                if not (runs / f"{bench}_{corner}" / "spec" / bench / f"{corner}{LP}").is_dir()]
    missing += [shown(path) for path in (GDS, LAYER_PROPERTIES) if not path.is_file()]
    if missing:
        raise MeasureError(f"missing in {shown(runs)}: {', '.join(missing)}")


def runs_of(runs, bench, corners, mode=""):
    """Run folders of a bench at each corner, in full mode or with mode LP."""
    return {corner: run_folder(runs / f"{bench}_{corner}", bench, corner + mode) for corner in corners}


def caption(benches, corners, folders):
    """One line naming the benches, corners and netlists of the runs behind a plot."""
    # A command bench such as wake leaves no run.sp, so only the cells are read here
    netlists = sorted({describe_cells(folder) for folder in folders})
    return (f"signoff sim {CONFIG} {' and '.join(benches)} --corner {','.join(corners)}\n"
            f"{'; '.join(netlists)}")


def finish(figure, text, path):
    text = f"{text}; made by make plots on {checkout}"
    figure.text(0.01, 0.01, text, fontsize=7, va="bottom", ha="left", color="dimgray")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_BYTES:
        raise MeasureError(f"{path} is {size} bytes, over {LARGEST_BYTES}")
    print(f"wrote {shown(path)} ({size / 1000:.0f} kB)", flush=True)


def shade_band(axes):
    axes.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="0.92", zorder=0)


# GAIN AND NF

def gain_and_nf(runs, path):
    figure, (gain_axes, nf_axes) = plt.subplots(1, 2, figsize=(8, 4.2))
    folders = []
    for mode, style in (("", "-"), (LP, ":")):
        ac, noise = runs_of(runs, "ac", CORNERS, mode), runs_of(runs, "noise", CORNERS, mode)
        folders += [*ac.values(), *noise.values()]
        for corner in CORNERS:
            gain = read_table(ac[corner] / "ac_gain.txt", ["frequency", "gain"])
            nf = read_table(noise[corner] / "noise_nf.txt", ["frequency", "nf"])
            label = corner if not mode else None
            gain_axes.plot(gain["frequency"] / 1e6, gain["gain"], style, color=COLOURS[corner], label=label)
            nf_axes.plot(nf["frequency"] / 1e6, nf["nf"], style, color=COLOURS[corner], label=label)
    for axes in (gain_axes, nf_axes):
        axes.plot([], [], ":", color="0.4", label="lp")

    shade_band(gain_axes)
    gain_axes.axhline(14, color="tab:red", linestyle="--", linewidth=1, label="limit")
    gain_axes.set(xlabel="frequency (MHz)", ylabel="gain to the replica gate (dB)", ylim=(13, 27))
    gain_axes.legend(fontsize=8, loc="lower center", ncol=3)
    nf_axes.axhline(4.5, color="tab:red", linestyle="--", linewidth=1, label="limit")
    nf_axes.set(xlabel="frequency (MHz)", ylabel="NF (dB)", ylim=(0, 5))
    nf_axes.legend(fontsize=8, loc="lower center", ncol=3)
    for axes in (gain_axes, nf_axes):
        axes.grid(alpha=0.3)

    figure.suptitle("Gain and noise figure at every corner, full mode solid and lp dotted, extracted core")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    finish(figure, caption(["ac", "noise"], CORNERS, folders), path)


# S11 AND MU

def s11_and_mu(runs, path):
    folders = {bench: runs_of(runs, bench, CORNERS) for bench in ("sp", "sp_package")}
    networks = {bench: {corner: sweep_network(folder) for corner, folder in folders[bench].items()}
                for bench in folders}
    s11_worst = max(CORNERS, key=lambda corner: band_s11_db(networks["sp"][corner]))
    mu_worst = min(CORNERS, key=lambda corner: mu_factor(networks["sp"][corner]).min())
    package_worst = min(CORNERS, key=lambda corner: mu_factor(networks["sp_package"][corner]).min())
    lp_folders = {bench: runs_of(runs, bench, CORNERS, LP) for bench in ("sp", "sp_package")}
    for bench in lp_folders:
        folders[f"{bench}{LP}"] = lp_folders[bench]
        networks[f"{bench}{LP}"] = {corner: sweep_network(folder) for corner, folder in lp_folders[bench].items()}
    lp_worst = max(CORNERS, key=lambda corner: band_s11_db(networks[f"sp{LP}"][corner]))
    lp_package_worst = max(CORNERS, key=lambda corner: band_s11_db(networks[f"sp_package{LP}"][corner]))
    shown_corners = {"sp": list(dict.fromkeys(["tt", s11_worst, mu_worst])),
                     "sp_package": list(dict.fromkeys(["tt", package_worst])),
                     f"sp{LP}": [lp_worst], f"sp_package{LP}": [lp_package_worst]}

    figure, (s11_axes, mu_axes) = plt.subplots(1, 2, figsize=(8, 4.2))
    for bench, style in (("sp", "-"), ("sp_package", ":"), (f"sp{LP}", "-."), (f"sp_package{LP}", "--")):
        for corner in shown_corners[bench]:
            network = networks[bench][corner]
            label = f"{corner}" + (", package" if bench.startswith("sp_package") else "") + \
                (", lp" if bench.endswith(LP) else "")
            near = (network.f > 600e6) & (network.f < 1300e6)
            s11_axes.plot(network.f[near] / 1e6, network.s_db[near, 0, 0], style, marker=".", markersize=3,
                          color=COLOURS[corner], label=label)
            mu_axes.plot(network.f / 1e9, mu_factor(network), style, color=COLOURS[corner], label=label)

    shade_band(s11_axes)
    s11_axes.plot([BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6], [-8, -8], color="tab:red", linestyle="--", linewidth=1,
                  label="limit")
    s11_axes.set(xlabel="frequency (MHz)", ylabel="S11 (dB)")
    mu_axes.axhline(1, color="tab:red", linestyle="--", linewidth=1, label="limit")
    mu_axes.set(xlabel="frequency (GHz)", ylabel="mu", xscale="log", ylim=(0, None))
    for axes, corner in ((s11_axes, "lower left"), (mu_axes, "upper right")):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc=corner)

    figure.suptitle(f"S11 and mu at tt and the worst corners, extracted core\n(S11 {s11_worst}, mu {mu_worst}; "
                    f"lp S11 {lp_worst}, packaged {lp_package_worst})", fontsize=10)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    used = sorted({corner for corners in shown_corners.values() for corner in corners}, key=CORNERS.index)
    plotted = [folders[bench][corner] for bench, corners in shown_corners.items() for corner in corners]
    finish(figure, caption(["sp", "sp_package"], used, plotted), path)


def band_s11_db(network):
    inside = (network.f >= BAND_HZ[0] * (1 - 1e-9)) & (network.f <= BAND_HZ[1] * (1 + 1e-9))
    return float(network.s_db[inside, 0, 0].max())


# WAKE-UP ENVELOPE

def wake_envelope(runs, path):
    folder = runs_of(runs, "wake", ["tt"])["tt"]
    waves, steady_waves = wake_post.read_pair(folder)
    results = wake_post.figures(waves, steady_waves)
    enable = wake_post.crossing(waves["time"], waves["en"], waves["en"].max() / 2, waves["time"][0], rising=True)
    ends, gain = wake_post.wake_envelope(waves, enable)
    steady = results["gain_steady_db"]
    after = (ends - enable) * 1e6

    figure, (gain_axes, logic_axes) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                                   gridspec_kw={"height_ratios": [3, 1]})
    lp_folder = runs_of(runs, "wake", ["tt"], LP)["tt"]
    lp_waves, lp_steady_waves = wake_post.read_pair(lp_folder)
    lp_steady = wake_post.figures(lp_waves, lp_steady_waves)["gain_steady_db"]
    lp_enable = wake_post.crossing(lp_waves["time"], lp_waves["en"], lp_waves["en"].max() / 2, lp_waves["time"][0],
                                   rising=True)
    lp_ends, lp_gain = wake_post.wake_envelope(lp_waves, lp_enable)
    floor = min(steady, lp_steady) - 40

    gain_axes.plot(after, np.maximum(gain, floor), color="black", label="waking copy")
    gain_axes.plot((lp_ends - lp_enable) * 1e6, np.maximum(lp_gain, floor), color="tab:red", linewidth=1,
                   label="waking copy, enable into lp")
    gain_axes.axhspan(steady - 1, steady + 1, color="tab:green", alpha=0.15, label="steady gain +-1 dB")
    gain_axes.axhspan(lp_steady - 1, lp_steady + 1, color="tab:red", alpha=0.1, label="steady gain in lp +-1 dB")
    gain_axes.axvspan(1.9, 2.0, color="0.85", label="window of the wake row")
    gain_axes.axvline(results["wake_1db_us"], color="tab:blue", linestyle="--",
                      label=f"within 1 dB from {results['wake_1db_us']:.3f} us")
    gain_axes.set(ylabel="gain at 921 MHz (dB)", ylim=(floor, max(steady, lp_steady) + 6))
    gain_axes.legend(fontsize=8, loc="lower right")
    gain_axes.grid(alpha=0.3)

    time = (waves["time"] - enable) * 1e6
    logic_axes.plot(time, waves["en"], color="0.5", label="en")
    logic_axes.plot(time, waves["fc"] + 2.2, color="tab:orange", label="fc")
    logic_axes.plot(time, waves["ready"] + 4.4, color="tab:purple", label="ready")
    logic_axes.set(xlabel="time after enable (us)", yticks=[0.9, 3.1, 5.3], yticklabels=["en", "fc", "ready"],
                   xlim=(-0.1, after[-1]))
    logic_axes.grid(alpha=0.3)

    figure.suptitle(f"Wake-up at tt, gain of each {wake_post.ENVELOPE_PERIODS}-period window against its end, "
                    "extracted core")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    finish(figure, caption(["wake"], ["tt"], [folder, lp_folder]), path)


# TWO-TONE RESULT

def two_tone(runs, path):
    folder = runs_of(runs, "iip3", ["tt"])["tt"]
    waves = iip3_post.read_waves(folder / iip3_post.DATA_FILE)
    results = iip3_post.figures(waves)
    side = "lower" if results["iip3_lower_dbm"] <= results["iip3_upper_dbm"] else "upper"
    bins = iip3_post.SIDES[side]
    final = waves["time"][-1] - iip3_post.WINDOW
    levels, fundamental, im3 = [], [], []
    for copy in ("lower", "upper"):
        spectrum = iip3_post.spectrum(waves, copy, final)
        levels.append(spectrum["level_dbm"])
        fundamental.append(spectrum["db"][bins["tone"]])
        im3.append(spectrum["db"][bins["im3"]])

    intercept = results["iip3_dbm"]
    line = np.linspace(levels[0] - 10, intercept + 5, 50)
    figure, axes = plt.subplots(figsize=(7, 4.8))
    axes.plot(line, fundamental[0] + (line - levels[0]), color="tab:blue", linewidth=1)
    axes.plot(line, im3[0] + 3 * (line - levels[0]), color="tab:red", linewidth=1)
    axes.plot(levels, fundamental, "o", color="tab:blue", label=f"fundamental at {bins['tone'] / 1e6:.0f} MHz")
    axes.plot(levels, im3, "s", color="tab:red", label=f"IM3 at {bins['im3'] / 1e6:.0f} MHz")
    output_at_intercept = fundamental[0] + intercept - levels[0]
    axes.plot([intercept], [output_at_intercept], "k*", markersize=10, label=f"IIP3 {intercept:.2f} dBm")
    axes.axvline(-10, color="tab:red", linestyle="--", linewidth=1, label="stretch limit")
    axes.set(xlabel="available power per tone (dBm)", ylabel="output at the replica gate (dBV, peak)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")

    figure.suptitle(f"Two tones at 920 and 922 MHz, tt, {side} IM3 side, extracted core")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    finish(figure, caption(["iip3"], ["tt"], [folder]), path)


# LAYOUT

def layout(path, scratch):
    import klayout.db
    import klayout.lay

    for needed in (GDS, LAYER_PROPERTIES):
        if not needed.is_file():
            raise MeasureError(f"{needed} is missing")
    view = klayout.lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty():
        raise MeasureError(f"{GDS} holds an empty top cell")
    view.zoom_box(box)
    width = 560
    height = round(width * box.height() / box.width())
    image = scratch / "layout_raw.png"
    view.save_image(str(image), width, height)

    figure, axes = plt.subplots(figsize=(6.6, 6.9))
    axes.imshow(plt.imread(image), extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest")
    axes.set(xlabel="x (um)", ylabel="y (um)")
    name = view.cellview(0).layout().top_cell().name
    figure.suptitle(f"{name}, {box.width():.0f} x {box.height():.0f} um, drawn by make gds")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    finish(figure, f"{shown(GDS)} from layout/fogwake_core.py", path)


# MAIN

def main(arguments):
    parser = argparse.ArgumentParser(description="Plots of fresh signoff sim runs")
    parser.add_argument("runs", type=Path, help="folder holding one --out folder per run, named BENCH_CORNER")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--checkout", required=True, help="the commit the runs were made on, for the captions")
    options = parser.parse_args(arguments[1:])
    global checkout
    checkout = options.checkout.strip()
    runs = options.runs.resolve()
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        if not checkout:
            raise MeasureError("no checkout is named for the captions")
        check_inputs(runs)
        gain_and_nf(runs, options.out / "gain_nf.png")
        s11_and_mu(runs, options.out / "s11_mu.png")
        wake_envelope(runs, options.out / "wake_envelope.png")
        two_tone(runs, options.out / "two_tone.png")
        layout(options.out / "layout.png", runs)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
