"""Datasheet plots from a sign-off run: python3 doc/plots.py RUN_FOLDER OUT_FOLDER.

RUN_FOLDER is a configuration's output (build/signoff/lapsel after make signoff); the plots
are read from the model bench's own files at each corner. Writes dtc_delay.png,
element_delays.png, calibration_error.png and transfer.png.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "#2060c0", "ss_hot": "#c04020", "ss_cold": "#6040a0", "ff_cold": "#20a060"}
LOOP = ["e2.a1", "e3", "e4", "e5", "e6"]


def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, value = line.split()
            values[key] = float(value)
    return values


def read_calibration(path):
    """Rows of the calibration table: (element, edge) -> error in ps."""
    rows = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    inside = False
    for line in lines:
        if line.startswith("element"):
            inside = True
            continue
        if inside:
            if not line.strip():
                break
            fields = line.split()
            if fields[0] == "first":
                rows[("first pass", "")] = float(fields[-1])
            else:
                rows[(fields[0], fields[1])] = float(fields[-1])
    if not rows:
        sys.exit(f"{path}: no calibration rows")
    return rows


def model_file(run, corner, name):
    return os.path.join(run, "spec", "model", corner, name)


def dtc_plot(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    for corner in CORNERS:
        path = model_file(run, corner, "lapsel_model.params")
        if not os.path.exists(path):
            continue
        params = read_params(path)
        for axis, edge, dac in zip(axes, ["rise", "fall"], ["code_n", "code_p"]):
            delays = [params[f"dtc.{edge}.{code}"] for code in range(256)]
            axis.plot(range(256), delays, color=COLOURS[corner], label=corner, linewidth=1.2)
            axis.set_xlabel(dac)
            axis.set_title(f"{edge} input")
    axes[0].set_ylabel("DTC delay in place (ps)")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "dtc_delay.png"), dpi=90)


def element_plot(run, out):
    arcs = ["e0.b.rise", "e1.fall", "e2.b.rise"] + [f"{a}.{e}" for a in LOOP for e in ("rise", "fall")]
    figure, axis = plt.subplots(figsize=(7.5, 3.2))
    width = 0.2
    for index, corner in enumerate(CORNERS):
        path = model_file(run, corner, "lapsel_model.params")
        if not os.path.exists(path):
            continue
        params = read_params(path)
        xs = [k + (index - 1.5) * width for k in range(len(arcs))]
        axis.bar(xs, [params[f"meas.{arc}"] for arc in arcs], width, color=COLOURS[corner], label=corner)
    axis.set_xticks(range(len(arcs)))
    axis.set_xticklabels(arcs, rotation=45, ha="right", fontsize=8)
    axis.set_ylabel("delay in place (ps)")
    axis.set_title("measurement mode, codes 128, by input edge")
    axis.legend(fontsize=8, ncol=4)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "element_delays.png"), dpi=90)


def calibration_plot(run, out):
    figure, axis = plt.subplots(figsize=(7.5, 3.2))
    shown = []
    labels = None
    for corner in CORNERS:
        path = model_file(run, corner, "calibration.txt")
        if not os.path.exists(path):
            continue
        rows = read_calibration(path)
        labels = [f"{element} {edge}".strip() for element, edge in rows]
        axis.plot(range(len(rows)), list(rows.values()), "o-", color=COLOURS[corner], label=corner)
        shown.append(corner)
    if labels is None:
        sys.exit(f"{run}: no calibration table at any corner")
    axis.set_xticks(range(len(labels)))
    axis.set_xticklabels(labels, rotation=45, ha="right", fontsize=8)
    axis.set_ylabel("calibrated less true (ps)")
    axis.set_title("calibration error per element (model), " + ", ".join(shown))
    axis.axhline(0, color="black", linewidth=0.6)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "calibration_error.png"), dpi=90)


def transfer_plot(run, out):
    path = model_file(run, "tt", "transfer.txt")
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            interval, code, _middle, deviation = line.split()
            rows.append((float(interval), int(code), float(deviation)))
    if not rows:
        sys.exit(f"{path}: no rows")
    figure, axes = plt.subplots(2, 1, figsize=(7.5, 4.2), sharex=True)
    axes[0].step([r[0] / 1000 for r in rows], [r[1] for r in rows], where="post", linewidth=1)
    axes[0].set_ylabel("code P")
    axes[0].set_title("model transfer curve at tt, measurement mode, codes 255, 5.2 ps steps")
    axes[1].plot([r[0] / 1000 for r in rows], [r[2] for r in rows], ".", markersize=2)
    axes[1].set_ylabel("interval less code middle (ps)")
    axes[1].set_xlabel("interval (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "transfer.png"), dpi=90)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plots.py RUN_FOLDER OUT_FOLDER")
    run, out = sys.argv[1:]
    if not os.path.isdir(os.path.join(run, "spec", "model")):
        sys.exit(f"{run}: no model bench results")
    dtc_plot(run, out)
    element_plot(run, out)
    calibration_plot(run, out)
    transfer_plot(run, out)


if __name__ == "__main__":
    main()
