# ==============================================================================
# figures.py  Datasheet plots from bench runs and the drawn ring
# ==============================================================================

import argparse
import csv
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
DOC     = ROOT / "doc"
SCRIPT  = "doc/figures.py"
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


class FigureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def find(folders, benches, corner, name, samples_first=False):
    """The first file NAME of one of BENCHES at CORNER, nominal run first."""
    for folder in folders:
        for bench in benches.split(","):
            base = Path(folder) / "spec" / bench
            runs = [base / corner] + sorted(base.glob(f"{corner}_sample_*"))
            for run in runs[1:] + runs[:1] if samples_first else runs:
                if (run / name).is_file():
                    return run / name
    raise FigureError(f"no {name} of bench {benches} at {corner} under {', '.join(map(str, folders))}")


def ring_bins(path):
    words = path.read_text().split()
    if not words or words[0] != "bins" or len(words) != 63:
        raise FigureError(f"{path}: expected 'bins' and 62 values")
    return [float(word) for word in words[1:]]


def channel_hits(path):
    rows = []
    lines = path.read_text().splitlines()
    for line in lines[2:]:
        words = line.split()
        if not words:
            break
        if len(words) != 9 or words[-1] != "ok":
            raise FigureError(f"{path}: hit line {line!r} not understood")
        # hits 0 to 5 are the six hits, the late falls follow them
        if int(words[0]) < 6:
            rows.append([float(word) for word in words[1:7]])
    if len(rows) != 6:
        raise FigureError(f"{path}: expected six hits, found {len(rows)}")
    return rows


def read_csv(path):
    with open(path) as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise FigureError(f"{path}: no rows")
    return rows


def signed(axes, text):
    axes.set_title(text, loc="right", fontsize=6, color="0.4")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)
    print(f"wrote doc/{name}")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_ring_bins(folders):
    figure, axes = plt.subplots(figsize=(6.4, 2.8))
    for corner in CORNERS:
        # the model bench runs the ring bench's deck as its own ring run
        bins = ring_bins(find(folders, "ring,model", corner, "bins.txt"))
        axes.step(range(len(bins)), bins, where="mid", color=COLOURS[corner],
                  label=f"{corner}, mean {sum(bins) / len(bins):.2f} ps")
    axes.set_xlabel("bin, counted from transition 31 after the start")
    axes.set_ylabel("bin (ps)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    signed(axes, f"{SCRIPT}: ring bench deck, extracted ring, no mismatch")
    save(figure, "ring_bins.png")


def plot_toa_error(folders):
    figure, axes = plt.subplots(figsize=(6.4, 2.8))
    rows = read_csv(find(folders, "model", "typical", "model_toa.csv"))
    axes.plot([row["true_toa_ps"] / 1000 for row in rows],
              [(row["decoded_toa_ps"] - row["true_toa_ps"]) / row["bin_ps"] for row in rows],
              ",", color="0.6", label="model at typical, no mismatch")
    for corner in CORNERS:
        hits = channel_hits(find(folders, "channel", corner, "post.log"))
        axes.plot([hit[0] / 1000 for hit in hits], [hit[2] for hit in hits], "o",
                  color=COLOURS[corner], label=f"transistors, {corner}")
    axes.axhline(0.0, color="0.3", linewidth=0.6)
    axes.set_xlabel("true TOA, hit to first clock edge (ns)")
    axes.set_ylabel("TOA error (LSB)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    signed(axes, f"{SCRIPT}: channel bench (extracted ring) and model bench sweep")
    save(figure, "toa_error.png")


def plot_tot_error(folders):
    figure, axes = plt.subplots(figsize=(6.4, 2.6))
    for corner in CORNERS:
        hits = channel_hits(find(folders, "channel", corner, "post.log"))
        pairs = sorted((hit[3] / 1000, hit[5]) for hit in hits)
        axes.plot([pair[0] for pair in pairs], [pair[1] for pair in pairs], "o-",
                  color=COLOURS[corner], label=corner)
    axes.axhline(0.0, color="0.3", linewidth=0.6)
    axes.set_xlabel("hit width (ns)")
    axes.set_ylabel("TOT error (ps)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    signed(axes, f"{SCRIPT}: channel bench, extracted ring, six hits")
    save(figure, "tot_error.png")


def plot_model_dnl(folders):
    figure, axes = plt.subplots(figsize=(6.4, 2.6))
    worst = None
    for folder in folders:
        for path in sorted((Path(folder) / "spec" / "model").glob("*_sample_*/model_dnl.csv")):
            rows = read_csv(path)
            peak = max(abs(row["dnl_lsb"]) for row in rows)
            if worst is None or peak > worst[0]:
                worst = (peak, path.parent.name, rows)
    if worst is None:
        raise FigureError("no model_dnl.csv of a mismatch sample")
    peak, run, rows = worst
    corner = run.split("_")[0]
    axes.bar(range(len(rows)), [row["dnl_lsb"] for row in rows], width=1.0,
             color=COLOURS.get(corner, "0.5"))
    axes.axhline(0.5, color="0.3", linestyle="--", linewidth=0.6)
    axes.axhline(-0.5, color="0.3", linestyle="--", linewidth=0.6)
    axes.set_xlabel("TOA code, both clock edges of the sweep")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"worst of 200 drawn rings, {run.replace('_', ' ')}, {peak:.2f} LSB",
                   loc="left", fontsize=8)
    axes.grid(alpha=0.3)
    signed(axes, f"{SCRIPT}: model bench, code density")
    save(figure, "model_dnl.png")


def plot_layout(gds):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    title = layout.layer(255, 0)
    lettering = db.TextGenerator.default_generator().text(SCRIPT, layout.dbu, 1.6)
    box = top.dbbox()
    top.shapes(title).insert(lettering.moved(db.Vector(round(box.left / layout.dbu),
                                                       round((box.top + 1) / layout.dbu))))
    view = lay.LayoutView()
    view.show_layout(layout, False)
    kit = os.environ.get("KLAYOUT_PATH") or str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                               / "ihp-sg13g2" / "libs.tech" / "klayout")
    view.load_layer_props(str(Path(kit) / "tech" / "sg13g2.lyp"))
    view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_box(top.dbbox().enlarged(1, 1))
    view.save_image(str(DOC / "ring_layout.png"), 1600, 420)
    print("wrote doc/ring_layout.png")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

PLOTS = {"ring_bins": plot_ring_bins, "toa_error": plot_toa_error,
         "tot_error": plot_tot_error, "model_dnl": plot_model_dnl}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/figures.py")
    parser.add_argument("runs", nargs="*", help="signoff sim output folders, searched in order")
    parser.add_argument("--only", choices=list(PLOTS) + ["layout"], action="append")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "ring.gds"))
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.only or list(PLOTS) + ["layout"]:
            if name == "layout":
                plot_layout(arguments.gds)
            else:
                PLOTS[name](arguments.runs)
    except (FigureError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
