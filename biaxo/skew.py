# ==============================================================================
# skew.py  FEXT suppression against the neighbours' launch skew
# ==============================================================================
import argparse
import sys
from pathlib import Path

from biaxo import departures, model

SKEWS_PS = tuple(range(-250, 251, 25))
IN_STEP_PS = 0
# neighbours half a UI early put their FEXT on their next bit, which no tap carries
FAILING_PS = -250
ROW_DB = 10.0
STRETCH_DB = 14.0


class SweepError(RuntimeError):
    pass


def point(params, skew_ps):
    """Suppression at one skew, with the codes of a sign-sign LMS run and the optimum codes."""
    slice_ = model.Slice(params, skew=skew_ps * 1e-12)
    noise = params["receiver"]["noise_mv_rms"] * 1e-3
    trained = departures.trained_codes(slice_, noise)
    optimum = departures.optimum_codes(slice_)
    return {
        "skew_ps": skew_ps,
        "edge": trained["edge"],
        "margin": model.end_margin(trained),
        "trained_db": model.suppression_db(slice_, trained,
                                           departures.sampling_phases(slice_, trained)),
        "optimum_edge": optimum["edge"],
        "optimum_db": model.suppression_db(slice_, optimum,
                                           departures.sampling_phases(slice_, optimum)),
    }


def sweep(params, skews_ps=SKEWS_PS):
    return [point(params, skew) for skew in skews_ps]


def table(results):
    """Printed sweep, columns of each corner; a point below the row is marked miss.

    The trained figure is judged. The optimum's figure and edge code stand
    beside it as a check.
    """
    corners = list(results)
    header = f"{'skew (ps)':>9}" + "".join(
        f"  {corner + ' dB':>9} {'edge':>4} {'optimum':>8}" for corner in corners)
    lines = [header]
    skews = [row["skew_ps"] for row in results[corners[0]]]
    for number, skew in enumerate(skews):
        cells = ""
        marks = []
        for corner in corners:
            row = results[corner][number]
            if row["skew_ps"] != skew:
                raise SweepError(f"{corner} was swept at other skews")
            check = f"{row['optimum_db']:.1f}/{row['optimum_edge']}"
            cells += f"  {row['trained_db']:9.1f} {row['edge']:4d} {check:>8}"
            if row["trained_db"] < ROW_DB:
                marks.append(f"miss at {corner}")
        label = {IN_STEP_PS: "  in step", FAILING_PS: "  failing case",
                 round(model.NEIGHBOUR_SKEW * 1e12): "  design"}.get(skew, "")
        lines.append(f"{skew:9d}{cells}{label}  {', '.join(marks)}".rstrip())
    return "\n".join(lines)


def summary(results):
    """Lines naming the lanes in step, the failing case and every miss against the row."""
    lines = []
    for corner, rows in results.items():
        found = {}
        for skew in (IN_STEP_PS, FAILING_PS):
            points = [row for row in rows if row["skew_ps"] == skew]
            if not points:
                raise SweepError(f"{corner}: the sweep holds no point at {skew} ps")
            value = points[0]["trained_db"]
            found[skew] = f"{value:.1f} dB ({'miss' if value < ROW_DB else 'met'})"
        misses = [row["skew_ps"] for row in rows if row["trained_db"] < ROW_DB]
        lines.append(f"{corner}: lanes in step {found[IN_STEP_PS]}, failing case "
                     f"{found[FAILING_PS]} against {ROW_DB:.0f} dB; misses at "
                     f"{', '.join(f'{skew} ps' for skew in misses) or 'no skew'}")
    return "\n".join(lines)


def failing_case_misses(results):
    """True when the failing case misses the row at every corner."""
    return all(row["trained_db"] < ROW_DB for rows in results.values()
               for row in rows if row["skew_ps"] == FAILING_PS)


def plot(path, results):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=90)
    for corner, rows in results.items():
        skews = [row["skew_ps"] for row in rows]
        line, = axes.plot(skews, [row["trained_db"] for row in rows], marker="o", markersize=3,
                          label=f"{corner}, trained")
        axes.plot(skews, [row["optimum_db"] for row in rows], linestyle=":",
                  color=line.get_color(), label=f"{corner}, optimum")
    axes.axhline(ROW_DB, color="black", linewidth=0.8)
    axes.axhline(STRETCH_DB, color="black", linewidth=0.6, linestyle="--")
    axes.axvline(model.NEIGHBOUR_SKEW * 1e12, color="grey", linewidth=0.6)
    axes.axvline(IN_STEP_PS, color="grey", linewidth=0.6, linestyle=":")
    for skew, text in ((IN_STEP_PS, "in step"), (model.NEIGHBOUR_SKEW * 1e12, "design")):
        axes.annotate(text, (skew, 1.0), xycoords=("data", "axes fraction"), fontsize=7,
                      ha="right", va="top", rotation=90)
    axes.set_xlabel("neighbours' launch after the victim (ps)")
    axes.set_ylabel("FEXT suppression (dB)")
    axes.set_title("Model: FEXT suppression against the neighbours' skew", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # a 64-colour palette keeps the committed plot small
    Image.open(path).convert("RGB").quantize(64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biaxo.skew")
    parser.add_argument("params", nargs="+", help="model_params.json of each corner")
    parser.add_argument("--plot", type=Path, help="PNG of the sweep")
    args = parser.parse_args(argv)
    try:
        sets = {}
        for path in args.params:
            params = model.load_params(path)
            if params["corner"] in sets:
                raise SweepError(f"corner {params['corner']} given twice")
            sets[params["corner"]] = params
        results = {corner: sweep(params) for corner, params in sets.items()}
        print(table(results))
        print(summary(results))
        if args.plot:
            plot(args.plot, results)
        if not failing_case_misses(results):
            raise SweepError(f"the failing case ({FAILING_PS} ps) meets the {ROW_DB:.0f} dB row "
                             "at some corner, where no tap carries the bit that its FEXT falls on")
    except (OSError, ValueError, SweepError) as failure:
        sys.exit(f"skew: {failure}")


if __name__ == "__main__":
    main()
