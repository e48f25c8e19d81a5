"""Error tables and histograms of a study, per model order, against the transistor reference."""

import math

import numpy as np

from wurc import bench

FIGURES = (("t_ab", "T_AB, driver delay"), ("t_bc", "T_BC, wire delay"), ("t_ac", "T_AC, path delay"),
           ("slew_b", "slew at B"))
BINS = np.array([-math.inf, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, math.inf])


def errors(result, reference="transistor"):
    """Signed errors in percent, keyed by (figure, order), with the net, edge and load of each."""
    rows = {(row.net, row.edge): row for row in getattr(result, reference)}
    found = {}
    for row in result.predictions:
        ref = rows.get((row.net, row.edge))
        if ref is None:
            raise bench.BenchError(f"{row.net} {row.edge}: no {reference} row")
        for figure, _ in FIGURES:
            predicted, measured = getattr(row, figure), getattr(ref, figure)
            if isinstance(measured, list):
                pairs = [(f"{row.net} {row.edge} load {k}", predicted[k], measured[k]) for k in range(len(measured))]
            else:
                pairs = [(f"{row.net} {row.edge}", predicted, measured)]
            found.setdefault((figure, row.order), []).extend(
                (where, bench.error_pct(p, m)) for where, p, m in pairs)
    return found


def histogram(values):
    counts, _ = np.histogram(np.clip(values, -1e9, 1e9), bins=np.clip(BINS, -1e9, 1e9))
    return counts


def bin_labels():
    labels = []
    for low, high in zip(BINS[:-1], BINS[1:]):
        if math.isinf(low):
            labels.append(f"< {high:g}")
        elif math.isinf(high):
            labels.append(f">= {low:g}")
        else:
            labels.append(f"{low:g} to {high:g}")
    return labels


def markdown(found, rc_found, corner, count):
    lines = [f"# Errors at {corner}", "",
             f"Written by `wurc report --corner {corner}` (the last step of `make study`) from that run's tables.", "",
             f"{count} sample nets, both edges. Errors are predicted minus ngspice, in percent of the ngspice "
             "figure or of 40 ps where that is smaller.", "",
             "| Figure | Order | Worst | Where | Median of magnitudes |", "|---|---|---|---|---|"]
    for figure, title in FIGURES:
        for order in (1, 2, 3):
            pairs = found[(figure, order)]
            worst = bench.worst(pairs)
            median = float(np.median([abs(value) for _, value in pairs]))
            lines.append(f"| {title} | {order} | {worst.value:.2f} | {worst.where} | {median:.2f} |")
    lines += ["", "Order 3 against the rc_reference (the fitted driver into the same ladder):", "",
              "| Figure | Worst | Where |", "|---|---|---|"]
    for figure, title in FIGURES:
        worst = bench.worst(rc_found[(figure, 3)])
        lines.append(f"| {title} | {worst.value:.2f} | {worst.where} |")
    lines += ["", "## Histograms against the transistor reference", "",
              "Counts of errors in each bin, in percent.", ""]
    for figure, title in FIGURES:
        lines += [f"### {title}", "", "| Bin | Order 1 | Order 2 | Order 3 |", "|---|---|---|---|"]
        counts = [histogram([value for _, value in found[(figure, order)]]) for order in (1, 2, 3)]
        for k, label in enumerate(bin_labels()):
            lines.append(f"| {label} | {counts[0][k]} | {counts[1][k]} | {counts[2][k]} |")
        lines.append("")
    return "\n".join(lines)


def plot(found, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(FIGURES), figsize=(14, 3.2), sharey=True)
    edges = np.arange(-20, 21, 2)
    for axis, (name, title) in zip(axes, FIGURES):
        for order in (1, 2, 3):
            values = np.clip([value for _, value in found[(name, order)]], -20, 20)
            axis.hist(values, bins=edges, histtype="step", label=f"order {order}")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("error, % (clipped at 20)", fontsize=8)
    axes[0].set_ylabel("count")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"wurc prediction errors against the transistor reference, {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def write(result, folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    found = errors(result, "transistor")
    rc_found = errors(result, "rc_reference")
    (folder / "errors.md").write_text(markdown(found, rc_found, corner, len(result.nets)) + "\n")
    plot(found, folder / "histograms.png", corner)
    return folder / "errors.md"
