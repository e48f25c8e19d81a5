"""Error tables and histograms of a study, per driver model and load-model order, against the transistor
reference."""

import math

import numpy as np

from wurc import bench, drivers

FIGURES = (("t_ab", "T_AB, driver delay"), ("t_bc", "T_BC, wire delay"), ("t_ac", "T_AC, path delay"),
           ("slew_b", "slew at B"))
BINS = np.array([-math.inf, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, math.inf])


def errors(result, reference="transistor", model="stage"):
    """Signed errors in percent of one driver model, keyed by (figure, order), with the net, edge and load of each.

    The rc_reference of each prediction is the run of its own driver model.
    """
    rows = {(row.net, row.edge): row for row in getattr(result, reference)
            if reference == "transistor" or row.model == model}
    found = {}
    for row in result.predictions:
        if row.model != model:
            continue
        ref = rows.get((row.net, row.edge))
        if ref is None:
            raise bench.BenchError(f"{row.net} {row.edge}: no {reference} row for the {model} model")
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


MODEL_TITLES = {"stage": "stage model (the cell's output stage)",
                "thevenin": "thevenin model (the paper's ramp behind a resistor)"}


def markdown(found, rc_found, corner, count):
    """found and rc_found hold each model's errors, keyed by model name."""
    lines = [f"# Errors at {corner}", "",
             f"Written by `wurc report --corner {corner}` (the last step of `make study`) from that run's tables.", "",
             f"{count} sample nets, both edges, each predicted with both driver models at every load-model order. "
             "Errors are predicted minus ngspice, in percent of the ngspice figure or of 40 ps where that is "
             "smaller.", "",
             "| Figure | Order | " + " | ".join(f"Worst, {model} | Where, {model} | Median, {model}"
                                             for model in found) + " |",
             "|---|---|" + "---|---|---|" * len(found)]
    for figure, title in FIGURES:
        for order in (1, 2, 3):
            cells = []
            for model in found:
                pairs = found[model][(figure, order)]
                worst = bench.worst(pairs)
                median = float(np.median([abs(value) for _, value in pairs]))
                cells.append(f"{worst.value:.2f} | {worst.where} | {median:.2f}")
            lines.append(f"| {title} | {order} | " + " | ".join(cells) + " |")
    lines += ["", "Order 3 against the rc_reference (each driver model, as the prediction looked it up, into the "
              "same ladder):", "",
              "| Figure | " + " | ".join(f"Worst, {model} | Where, {model}" for model in rc_found) + " |",
              "|---|" + "---|---|" * len(rc_found)]
    for figure, title in FIGURES:
        cells = []
        for model in rc_found:
            worst = bench.worst(rc_found[model][(figure, 3)])
            cells.append(f"{worst.value:.2f} | {worst.where}")
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    lines += ["", "## Histograms against the transistor reference", "",
              "Counts of errors in each bin, in percent.", ""]
    for model in found:
        lines += [f"### {MODEL_TITLES.get(model, model)}", ""]
        for figure, title in FIGURES:
            lines += [f"#### {title}", "", "| Bin | Order 1 | Order 2 | Order 3 |", "|---|---|---|---|"]
            counts = [histogram([value for _, value in found[model][(figure, order)]]) for order in (1, 2, 3)]
            for k, label in enumerate(bin_labels()):
                lines.append(f"| {label} | {counts[0][k]} | {counts[1][k]} | {counts[2][k]} |")
            lines.append("")
    return "\n".join(lines)


def plot(found, path, corner):
    """One row of histograms for each driver model, one panel for each figure."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    models = list(found)
    figure, axes = pyplot.subplots(len(models), len(FIGURES), figsize=(14, 3.0 * len(models)), sharey="row",
                                   squeeze=False)
    edges = np.arange(-20, 21, 2)
    for row, model in zip(axes, models):
        for axis, (name, title) in zip(row, FIGURES):
            for order in (1, 2, 3):
                values = np.clip([value for _, value in found[model][(name, order)]], -20, 20)
                axis.hist(values, bins=edges, histtype="step", label=f"order {order}")
            axis.set_title(f"{title}, {model}", fontsize=9)
            axis.set_xlabel("error, % (clipped at 20)", fontsize=8)
        row[0].set_ylabel("count")
        row[0].legend(fontsize=7)
    figure.suptitle(f"wurc prediction errors against the transistor reference, {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def write(result, folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    models = [model for model in drivers.NAMES if any(row.model == model for row in result.predictions)]
    found = {model: errors(result, "transistor", model) for model in models}
    rc_found = {model: errors(result, "rc_reference", model) for model in models}
    (folder / "errors.md").write_text(markdown(found, rc_found, corner, len(result.nets)) + "\n")
    plot(found, folder / "histograms.png", corner)
    return folder / "errors.md"
