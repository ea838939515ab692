# ------------------------------------------------------------------------------
# lm_sweep.py
# L_m sweep of the output stage at tt
# ------------------------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

from karvo import touchstone
from karvo.measure import MeasureError, peak, read_figures

CONFIG = "signoff/karvo.toml"
OUT = Path("build/lm_sweep")
JOBS = 3

# 0 pH is taken as 0.1 pH, because the coil model needs a positive value
SWEEP_PH = (0.1, 5, 10, 12.5, 15, 17.5, 20, 22.5, 25, 27.5, 30, 35, 40, 50, 60)

# figures of the lm bench (stage between its networks) and the stage bench
# (stage at its own terminals), and their columns in the record
EMBEDDED = {
    "s21_lm_db":     "s21_lm_db",
    "s21_tied_db":   "s21_tied_db",
    "gain_step_db":  "s21_step_db",
    "gmax_lm_db":    "embedded_gmax_lm_db",
    "gmax_tied_db":  "embedded_gmax_tied_db",
    "lm_formula_ph": "lm_formula_ph",
}
STAGE = {
    "gmax_lm_db":    "stage_gain_lm_db",
    "k_lm":          "stage_k_lm",
    "u_lm_db":       "stage_u_lm_db",
    "gmax_tied_db":  "stage_gain_tied_db",
    "k_tied":        "stage_k_tied",
    "u_tied_db":     "stage_u_tied_db",
    "gmax_step_db":  "stage_step_db",
}
COLUMNS = ("lm_ph", "point", *EMBEDDED.values(), *STAGE.values(), "stage_kind_lm",
           "stage_kind_tied")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(out, values_ph=None, config=CONFIG, jobs=JOBS):
    """The lm and stage benches at tt, at the netlist's L_m or at each value given.

    signoff sim exits 1 while row lm_gain_step or lm_sizing misses, which it
    does away from the formula's L_m, so its status is not the verdict. A
    voided run leaves no post.log, and reading the figures fails then.
    """
    words = ["signoff", "sim", config, "lm", "stage", "--corner", "tt", "-j", str(jobs),
             "--out", str(out)]
    if values_ph is not None:
        words += ["--at", "karvo_lm=" + ",".join(f"{value:g}p" for value in values_ph)]
    done = subprocess.run(words, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode not in (0, 1):
        raise MeasureError(f"{' '.join(words)} exited {done.returncode}")


def run_folder(out, bench, value_ph=None):
    where = "tt" if value_ph is None else f"tt_karvo_lm_{value_ph:g}p"
    return Path(out) / "spec" / bench / where


def point(out, value_ph=None):
    """Both benches' figures at one L_m, under their record columns."""
    figures = {}
    for bench, names in (("lm", EMBEDDED), ("stage", STAGE)):
        folder = run_folder(out, bench, value_ph)
        found = read_figures(folder / "post.log", tuple(names))
        figures.update({column: found[name] for name, column in names.items()})
        figures[f"{bench}_netlist"] = touchstone.netlist(folder)
        figures[f"{bench}_date"] = touchstone.run_date(folder / "post.log")
    for side in ("lm", "tied"):
        figures[f"stage_kind_{side}"] = "MAG" if figures[f"stage_k_{side}"] > 1 else "MSG"
    return figures


def sweep(out=OUT, values_ph=SWEEP_PH, run=simulate):
    """Figures at the netlist's L_m, at the formula's and at each swept value, by L_m.

    The formula's value comes from the run at the netlist's L_m and is rounded
    to 0.01 pH. Points whose runs failed are returned with their errors.
    """
    run(out / "netlist")
    nominal = point(out / "netlist")
    nominal["lm_ph"] = read_figures(run_folder(out / "netlist", "lm") / "run.log",
                                    ("lm_used_ph",))["lm_used_ph"]
    nominal["point"] = "netlist"
    formula = round(nominal["lm_formula_ph"], 2)

    values = sorted(set(values_ph) | {formula})
    run(out / "sweep", values)
    points, failures = [nominal], []
    for value in values:
        try:
            figures = point(out / "sweep", value)
        except MeasureError as error:
            failures.append(f"{value:g} pH: no figures, {error}")
            continue
        figures["lm_ph"] = value
        figures["point"] = "formula" if value == formula else "sweep"
        points.append(figures)
    points.sort(key=lambda figures: figures["lm_ph"])
    return points, failures


def stage_peak(points):
    """L_m and value of the stage's greatest gain at its own terminals, over the sweep."""
    swept = [figures for figures in points if figures["point"] == "sweep"]
    if any(figures["stage_kind_lm"] != "MAG" for figures in swept):
        raise MeasureError("K is below 1 at a swept L_m, so the stage has no MAG there")
    return peak([figures["lm_ph"] for figures in swept],
                [figures["stage_gain_lm_db"] for figures in swept])


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def source(points):
    """Netlist and date of the runs, in a few words."""
    netlists = sorted({figures[f"{bench}_netlist"] for figures in points
                       for bench in ("lm", "stage")})
    days = sorted({figures[f"{bench}_date"].split()[0] for figures in points
                   for bench in ("lm", "stage")})
    when = days[0] if len(days) == 1 else f"{days[0]} to {days[-1]}"
    return f"{' and '.join(netlists)}, lm and stage benches at tt, {when}"


def cell(name, value):
    if isinstance(value, str):
        return value
    return f"{value:g}" if name == "lm_ph" else f"{value:.4f}"


def write_csv(points, failures, summit, path, tree):
    lines = [
        f"# Generated by karvo/lm_sweep.py (make lm-sweep) on tree {tree}: {source(points)}.",
        "# s21_* and embedded_gmax_*: the stage between the interstage and the output match",
        "# (lm bench, 250 ohm and 100 ohm ports); s21_step_db is what row lm_gain_step reads.",
        "# stage_*: the stage at its own terminals (stage bench), differential ports from the",
        "# CE bases to the CB collectors, bias and CB base feeds as in the amplifier, 170 GHz.",
        "# stage_gain is the MAG where stage_k > 1 and the MSG elsewhere (stage_kind), with",
        "# Mason's U beside it. point: sweep, formula (the formula's L_m on the operating-point",
        "# capacitances) or netlist (the L_m that row lm_gain_step is read at).",
    ]
    if summit is not None:
        lines.append(f"# Stage MAG with L_m peaks at {summit[0]:.1f} pH ({summit[1]:.2f} dB), "
                     f"from the parabola through the greatest swept point and its neighbours.")
    lines += [f"# {failure}" for failure in failures]
    lines.append(",".join(COLUMNS))
    for figures in points:
        lines.append(",".join(cell(name, figures[name]) for name in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def plot(points, summit, path):
    from karvo import plots
    plt = plots.plt

    lm = [figures["lm_ph"] for figures in points]
    formula = next(figures["lm_ph"] for figures in points if figures["point"] == "formula")
    figure, (gains, steps) = plt.subplots(2, 1, figsize=(5.0, 5.2), dpi=plots.DPI, sharex=True)

    # gains
    gains.plot(lm, [figures["s21_lm_db"] for figures in points], "o-", color="C0",
               markersize=3, label="S21 between the networks, with L_m")
    gains.axhline(points[0]["s21_tied_db"], color="C0", linestyle=":", label="S21, tied")
    gains.plot(lm, [figures["stage_gain_lm_db"] for figures in points], "s-", color="C1",
               markersize=3, label="MAG at own terminals, with L_m")
    gains.axhline(points[0]["stage_gain_tied_db"], color="C1", linestyle=":",
                  label="MAG at own terminals, tied")
    gains.set_ylabel("gain at 170 GHz (dB)")

    # steps
    steps.plot(lm, [figures["s21_step_db"] for figures in points], "o-", color="C0",
               markersize=3, label="S21 step between the networks")
    steps.plot(lm, [figures["stage_step_db"] for figures in points], "s-", color="C1",
               markersize=3, label="MAG step at own terminals")
    steps.axhline(1.5, color="black", linewidth=0.8, label="specification, 1.5 dB")
    steps.set_ylabel("step over tied (dB)")
    steps.set_xlabel("L_m (pH)")

    for axes in (gains, steps):
        axes.axvline(formula, color="grey", linestyle="--", linewidth=0.8)
        if summit is not None:
            axes.axvline(summit[0], color="C1", linestyle="--", linewidth=0.8)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    gains.set_title(f"formula {formula:.1f} pH (grey), stage MAG peak "
                    + (f"{summit[0]:.1f} pH (orange)" if summit else "not found"), fontsize=8)
    plots.finish(figure, path, f"{source(points)}, make lm-sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m karvo.lm_sweep")
    parser.add_argument("--csv", default="doc/records/lm_sweep.csv")
    parser.add_argument("--png", default="doc/records/lm_sweep.png")
    args = parser.parse_args(argv)

    try:
        points, failures = sweep()
    except MeasureError as error:
        print(f"lm_sweep: error: {error}", file=sys.stderr)
        return 1

    # the record is written with its failures, and the target then fails
    summit = None
    try:
        summit = stage_peak(points)
    except MeasureError as error:
        failures.append(f"no peak, {error}")
    write_csv(points, failures, summit, args.csv, touchstone.tree())
    print(Path(args.csv).read_text(), end="")
    if failures:
        for failure in failures:
            print(f"lm_sweep: error: {failure}", file=sys.stderr)
        return 1
    plot(points, summit, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
