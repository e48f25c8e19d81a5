"""Error tables and histograms of a study, per driver model and load-model order, against the transistor
reference."""

import math

import numpy as np

from wurc import bench, drivers, sta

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


# ---------------------------------------------------------------- OpenSTA beside the method

PEER_FIGURES = (("t_ab", "T_AB"), ("t_ac", "T_AC"))


def peer_errors(result, timing):
    """Signed errors of every OpenSTA run from the SPEF, keyed by (liberty, calculator), then by (figure, kind)
    with kind plain or leaky."""
    found = {}
    for run in sta.runs():
        if run.source != "spef" or run.label in timing.not_run:
            continue
        for instance in (False, True):
            classes = bench.peer_classes(result, timing, run.liberty, run.calculator, instance)
            if instance and not any(classes.values()):
                continue
            name = f"{run.calculator}, inactive drivers as instances" if instance else run.calculator
            found[(run.liberty, name)] = {
                ("t_ab", "plain"): classes["driver_delay_error_pct"],
                ("t_ab", "leaky"): classes["leaky_driver_delay_error_pct"],
                ("t_ac", "plain"): classes["path_error_pct"],
                ("t_ac", "leaky"): classes["leaky_path_error_pct"]}
    return found


def own_errors(found, result):
    """Our orders and driver models in the same classes, plain and leaky apart."""
    leaky = {net.name for net in result.nets if net.leaks}
    own = {}
    for model, classes in found.items():
        for order in (1, 2, 3):
            if any((figure, order) not in classes for figure, _ in PEER_FIGURES):
                continue
            entry = {}
            for figure, _ in PEER_FIGURES:
                pairs = classes[(figure, order)]
                entry[(figure, "plain")] = [pair for pair in pairs if pair[0].split()[0] not in leaky]
                entry[(figure, "leaky")] = [pair for pair in pairs if pair[0].split()[0] in leaky]
            own[(model, order)] = entry
    return own


def signed_worst(pairs):
    if not pairs:
        return "", ""
    value = max((value for _, value in pairs), key=abs)
    return f"{value:+.2f}", f"{float(np.median([abs(value) for _, value in pairs])):.2f}"


def peer_markdown(found, peers, result, timing):
    own = own_errors(found, result)
    lines = ["## OpenSTA beside the method", "",
             "Each delay calculator of OpenSTA times the same nets from the SPEF that wurc writes (the ladder of the "
             "transistor reference, each leak as its capacitance alone), once with our Liberty and once with the "
             "kit's. Worst is the signed error of largest size, and median the median size. OpenSTA never sees a "
             "leak's conductance, so its leaky columns measure what a tool without the paper's method reports. An "
             "inactive driver is written as the capacitance the method takes for each edge, and the rows marked as "
             "instances time the same nets with the held-off cell itself on the net, as a user's design has it. "
             "Every row, ours too, is taken over every net and both edges, whether its arc is signed off or not.",
             "",
             "| Model | Liberty | T_AB plain worst | median | T_AB leaky worst | median | T_AC plain worst | median | "
             "T_AC leaky worst | median |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (model, order), classes in own.items():
        cells = [" | ".join(signed_worst(classes[(figure, kind)])) for figure, _ in PEER_FIGURES
                 for kind in ("plain", "leaky")]
        lines.append(f"| wurc {model}, order {order} | wurc | " + " | ".join(cells) + " |")
    for (liberty, calculator), classes in peers.items():
        cells = [" | ".join(signed_worst(classes[(figure, kind)])) for figure, _ in PEER_FIGURES
                 for kind in ("plain", "leaky")]
        lines.append(f"| OpenSTA {calculator} | {liberty} | " + " | ".join(cells) + " |")
    lines += [""] + [f"- {line}" for line in sta.notes(timing)[:-1]] + [""]
    for liberty in sta.LIBERTIES:
        runs = [(name, classes) for (lib, name), classes in peers.items() if lib == liberty]
        for figure, title in PEER_FIGURES:
            lines += [f"### {title}, OpenSTA on the {liberty} Liberty, counts of errors in each bin", "",
                      "| Bin | " + " | ".join(f"{name} plain | {name} leaky" for name, _ in runs) + " |",
                      "|---|" + "---|---|" * len(runs)]
            counts = [histogram([value for _, value in classes[(figure, kind)]]) for _, classes in runs
                      for kind in ("plain", "leaky")]
            for k, label in enumerate(bin_labels()):
                lines.append(f"| {label} | " + " | ".join(str(column[k]) for column in counts) + " |")
            lines.append("")
    return "\n".join(lines)


def plot(found, path, corner, peers=None):
    """One row of histograms for each driver model, one panel for each figure, and a row for OpenSTA on each
    Liberty with its T_AB and T_AC."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    models = list(found)
    peers = peers or {}
    liberties = [liberty for liberty in sta.LIBERTIES if any(lib == liberty for lib, _ in peers)]
    rows = len(models) + len(liberties)
    figure, axes = pyplot.subplots(rows, len(FIGURES), figsize=(14, 3.0 * rows), sharey="row", squeeze=False)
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
    for row, liberty in zip(axes[len(models):], liberties):
        for axis, (name, title) in zip(row, PEER_FIGURES):
            for (lib, calculator), classes in peers.items():
                if lib != liberty:
                    continue
                values = np.clip([value for kind in ("plain", "leaky") for _, value in classes[(name, kind)]],
                                 -20, 20)
                axis.hist(values, bins=edges, histtype="step", label=calculator)
            axis.set_title(f"{title}, OpenSTA on the {liberty} Liberty", fontsize=9)
            axis.set_xlabel("error, % (clipped at 20)", fontsize=8)
        for axis in row[len(PEER_FIGURES):]:
            axis.set_visible(False)
        row[0].set_ylabel("count")
        row[0].legend(fontsize=7)
    figure.suptitle(f"wurc prediction errors against the transistor reference, {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def write(result, folder, corner, timing=None):
    folder.mkdir(parents=True, exist_ok=True)
    models = [model for model in drivers.NAMES if any(row.model == model for row in result.predictions)]
    found = {model: errors(result, "transistor", model) for model in models}
    rc_found = {model: errors(result, "rc_reference", model) for model in models}
    text = markdown(found, rc_found, corner, len(result.nets))
    peers = None
    if timing is not None:
        peers = peer_errors(result, timing)
        text += "\n" + peer_markdown(found, peers, result, timing)
    (folder / "errors.md").write_text(text + "\n")
    plot(found, folder / "histograms.png", corner, peers)
    return folder / "errors.md"
