#!/usr/bin/env python3
# ==============================================================================
# offset_histogram.py  residual sampler offsets over the mismatch seeds
# ==============================================================================
"""Histogram and summary of the offset bench's residual offsets over its seeds.

Reads the figures that benches/offset.sp printed in each seed's run.log, and
the cost that tools/spice_cost.py printed in its post.log, under a sign-off
output folder, for example

    python3 tools/offset_histogram.py build/signoff/biaxo.sim.offset \\
        --out doc/img/offset_histogram.png

and prints one row a seed with the codes and residuals, then the summary.
"""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SAMPLERS = ("even", "odd", "err")
FIGURES = ([f"residual_{name}_mv" for name in SAMPLERS] + [f"code_{name}" for name in SAMPLERS]
           + [f"width_{name}_mv" for name in SAMPLERS] + [f"votes_{name}" for name in SAMPLERS]
           + ["residual_probes", "open_brackets"])
COST = ["cpu_s", "newton_iterations"]
LIMIT_MV = 8.0


def read_figures(text, names):
    """The named figures of a log's text; raises when one is missing, repeated or not a number."""
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        if name not in names:
            continue
        if name in values:
            raise ValueError(f"{name} printed twice")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} = {value}")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return values


def read_seed_text(text, post=None):
    """Figures of one seed from its run.log text, and its cost from the post.log text if given."""
    values = read_figures(text, FIGURES)
    if post is not None:
        values.update(read_figures(post, COST))
    return values


def read_seed(folder):
    """Figures and cost of one seed's run folder."""
    folder = Path(folder)
    try:
        return read_seed_text((folder / "run.log").read_text(), (folder / "post.log").read_text())
    except ValueError as error:
        raise ValueError(f"{folder}: {error}") from None


def read_run(folder):
    """Figures of every seed under a sign-off output folder, by seed number."""
    runs = [log.parent for log in Path(folder).glob("spec/offset/*_sample_*/run.log")]
    if not runs:
        raise FileNotFoundError(f"{folder}: no spec/offset/*_sample_*/run.log")
    seeds = {}
    for run in runs:
        seed = int(run.name.rsplit("_", 1)[1])
        if seed in seeds:
            raise ValueError(f"{folder}: seed {seed} run at more than one corner")
        seeds[seed] = read_seed(run)
    return dict(sorted(seeds.items()))


def worst(values):
    """The sampler with the largest residual magnitude, and its residual."""
    name = max(SAMPLERS, key=lambda sampler: abs(values[f"residual_{sampler}_mv"]))
    return name, values[f"residual_{name}_mv"]


def summary(seeds):
    """Worst residuals, codes, votes, probes and cost over the seeds."""
    def spread(figure):
        every = [values[figure] for values in seeds.values()]
        return min(every), max(every), statistics.fmean(every)

    residuals = [values[f"residual_{name}_mv"] for values in seeds.values() for name in SAMPLERS]
    seed = max(seeds, key=lambda number: abs(worst(seeds[number])[1]))
    result = {
        "seeds": len(seeds),
        "worst": (seed, *worst(seeds[seed])),
        "seeds_above_limit": sum(abs(worst(values)[1]) > LIMIT_MV for values in seeds.values()),
        "mean_mv": statistics.fmean(residuals),
        "sigma_mv": statistics.stdev(residuals) if len(residuals) > 1 else 0.0,
        "open_brackets": sum(values["open_brackets"] for values in seeds.values()),
        "probes": spread("residual_probes"),
        "cpu_s": spread("cpu_s"),
        "newton_iterations": spread("newton_iterations"),
    }
    for name in SAMPLERS:
        result[f"worst_{name}_mv"] = max((values[f"residual_{name}_mv"] for values in seeds.values()),
                                         key=abs)
        result[f"code_{name}"] = spread(f"code_{name}")[:2]
        result[f"width_{name}_mv"] = spread(f"width_{name}_mv")[:2]
    votes = [sum(values[f"votes_{name}"] for name in SAMPLERS) for values in seeds.values()]
    result["votes"] = min(votes), max(votes), statistics.fmean(votes)

    # the three searches run together, so a seed's search lasts its longest one
    rounds = [max(values[f"votes_{name}"] for name in SAMPLERS) for values in seeds.values()]
    result["rounds"] = min(rounds), max(rounds), statistics.fmean(rounds)
    return result


def print_summary(result):
    seed, sampler, residual = result["worst"]
    print(f"seeds {result['seeds']}, worst residual {residual:.2f} mV (seed {seed}, {sampler}), "
          f"seeds above {LIMIT_MV:g} mV: {result['seeds_above_limit']}")
    print("worst even, odd, error: " + ", ".join(f"{result[f'worst_{name}_mv']:.2f}" for name in SAMPLERS)
          + " mV")
    print(f"residuals, mean and sigma: {result['mean_mv']:.2f}, {result['sigma_mv']:.2f} mV")
    for name in SAMPLERS:
        low, high = result[f"code_{name}"]
        narrow, wide = result[f"width_{name}_mv"]
        print(f"{name}: codes {low:.0f} to {high:.0f}, bracket widths {narrow:.2f} to {wide:.2f} mV")
    print("votes a seed: {:.0f} to {:.0f}, mean {:.1f}".format(*result["votes"]))
    print("search rounds a seed: {:.0f} to {:.0f}, mean {:.1f}".format(*result["rounds"]))
    print("probes a seed: {:.0f} to {:.0f}, mean {:.1f}".format(*result["probes"])
          + f"; open brackets {result['open_brackets']:.0f}")
    print("CPU s a seed: {:.1f} to {:.1f}, mean {:.1f}".format(*result["cpu_s"]))
    print("Newton iterations a seed: {:.0f} to {:.0f}, mean {:.0f}".format(*result["newton_iterations"]))


def plot(seeds, out, title):
    residuals = {name: [values[f"residual_{name}_mv"] for values in seeds.values()]
                 for name in SAMPLERS}
    every = [value for name in SAMPLERS for value in residuals[name]]
    top = max(LIMIT_MV + 2, max(abs(value) for value in every) + 1)
    bins = [-top + 2 * top * k / 24 for k in range(25)]

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.hist([residuals[name] for name in SAMPLERS], bins=bins, stacked=True,
              label=["even", "odd", "error"], color=["#4477aa", "#66ccee", "#ee6677"])
    for side in (-LIMIT_MV, LIMIT_MV):
        axes.axvline(side, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("residual offset after trim (mV)")
    axes.set_ylabel("samplers")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, "generated by tools/offset_histogram.py", ha="right", fontsize=6,
                color="grey")
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": "tools/offset_histogram.py"})


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="sign-off output folder of the offset bench")
    parser.add_argument("--out", help="histogram to write (PNG)")
    parser.add_argument("--title", default="offset bench, tt, schematic")
    args = parser.parse_args()

    seeds = read_run(args.folder)
    print("seed  code_even code_odd code_err  residual_even residual_odd residual_err (mV)  worst")
    for seed, values in seeds.items():
        codes = " ".join(f"{values[f'code_{name}']:8.0f}" for name in SAMPLERS)
        residuals = " ".join(f"{values[f'residual_{name}_mv']:12.2f}" for name in SAMPLERS)
        print(f"{seed:4d}  {codes}  {residuals}       {worst(values)[0]}")
    print_summary(summary(seeds))
    if args.out:
        plot(seeds, args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
