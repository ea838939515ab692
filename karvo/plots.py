# ------------------------------------------------------------------------------
# plots.py
# Datasheet plots from the benches and the model's records
# ------------------------------------------------------------------------------

import argparse
import csv
import shlex
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from karvo import post, touchstone  # noqa: E402
from karvo.measure import MeasureError, compression, db, dbm, read_wrdata, vector  # noqa: E402

PLOTS = Path("doc/plots")
COMPRESS_RUNS = Path("build/plots/compress")

SIZE = (8.0, 5.0)
DPI = 100
SPAN = (100e9, 250e9)
BAND = (160e9, 180e9)

# at most two ngspice jobs at once on the shared machine
JOBS = 2

COLOURS = {
    "tt":        "black",
    "slow_cold": "tab:blue",
    "slow_hot":  "tab:purple",
    "fast_cold": "tab:green",
    "fast_hot":  "tab:red",
}


def colour(corner, index):
    return COLOURS.get(corner, f"C{index % 10}")


# ------------------------------------------------------------------------------
# Run sources
# ------------------------------------------------------------------------------

def source(netlists, bench, dates):
    """Caption naming the runs: netlist, command and date."""
    kinds = sorted(set(netlists))
    days = sorted({date.split()[0] for date in dates})
    when = days[0] if len(days) == 1 else f"{days[0]} to {days[-1]}"
    return f"{' and '.join(kinds)}, signoff sim {bench} --samples 0 at each corner, {when}"


def sp_runs(corners, runs=touchstone.RUNS):
    """The sp runs of make touchstone at each corner, as two-ports by corner."""
    curves, netlists, dates = {}, [], []
    for corner in corners:
        out = Path(runs) / corner
        if not touchstone.measured(out, "s21", corner):
            raise MeasureError(f"no sp run at {corner} in {out} (make touchstone)")
        folder = touchstone.run_folder(out, "sp", corner)
        curves[corner] = touchstone.network(folder / "sp.txt", name=corner)
        netlists.append(touchstone.netlist(folder))
        dates.append(touchstone.run_date(folder / "sp.txt"))
    return curves, source(netlists, "sp", dates)


def post_options(bench, folder, config=touchstone.CONFIG):
    """The post script's options of a bench in the configuration, for one run folder."""
    with open(config, "rb") as stream:
        benches = tomllib.load(stream).get("bench", [])
    entry = next((one for one in benches if one.get("name") == bench), None)
    if entry is None or "post" not in entry:
        raise MeasureError(f"{config}: no bench {bench} with a post script")
    words = shlex.split(entry["post"].replace("$SIGNOFF_DIR", str(folder)))
    if "karvo.post" not in words:
        raise MeasureError(f"{config}: the post script of {bench} is not karvo.post")
    try:
        return post.parser().parse_args(words[words.index("karvo.post") + 1:])
    except SystemExit:
        raise MeasureError(f"{config}: cannot read the post options of {bench}") from None


def compress_record(folder, config=touchstone.CONFIG):
    """The compression record of one compress run, with the bench's own post options."""
    args = post_options("compress", folder, config)
    path = Path(folder) / "compress.txt"
    data = read_wrdata(path)
    return compression(vector(data, "time", path), vector(data, "vs", path),
                       vector(data, "vout", path), vector(data, "psup", path),
                       stop=args.stop, start=args.start, f0=args.f0, rs=args.rs, rl=args.rl,
                       periods=args.periods, small=args.small)


def compress_runs(corners, runs=COMPRESS_RUNS, simulate=True, config=touchstone.CONFIG):
    """The compress bench at each corner, two at a time, as records by corner."""
    if simulate:
        def one(corner):
            return touchstone.simulate("compress", corner, Path(runs) / corner, "op1db", config)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            folders = dict(zip(corners, pool.map(one, corners)))
    else:
        folders = {}
        for corner in corners:
            out = Path(runs) / corner
            if not touchstone.measured(out, "op1db", corner):
                raise MeasureError(f"no compress run at {corner} in {out}")
            folders[corner] = touchstone.run_folder(out, "compress", corner)

    records = {corner: compress_record(folder, config) for corner, folder in folders.items()}
    netlists = [touchstone.netlist(folder) for folder in folders.values()]
    dates = [touchstone.run_date(folder / "compress.txt") for folder in folders.values()]
    return records, source(netlists, "compress", dates)


# ------------------------------------------------------------------------------
# Bench plots
# ------------------------------------------------------------------------------

def finish(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="dimgrey", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # a 256-colour palette keeps a plot of five corners well under 100 kB
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)
    image.quantize(colors=256, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    return path


def plot_sp(curves, path, caption, span=SPAN, band=BAND):
    """S21 and S11 in dB against frequency, one curve per corner."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for index, (corner, two_port) in enumerate(curves.items()):
        freq = two_port.f
        inside = (freq >= span[0]) & (freq <= span[1])
        if inside.sum() < 2:
            raise MeasureError(f"{corner}: the sweep does not cover {span[0] / 1e9:g} to "
                               f"{span[1] / 1e9:g} GHz")
        ghz = freq[inside] / 1e9
        upper.plot(ghz, db(two_port.s[inside, 1, 0]), color=colour(corner, index), label=corner)
        lower.plot(ghz, db(two_port.s[inside, 0, 0]), color=colour(corner, index), label=corner)

    for axes, label in ((upper, "S21 (dB)"), (lower, "S11 (dB)")):
        axes.axvspan(band[0] / 1e9, band[1] / 1e9, color="gold", alpha=0.2, lw=0)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    upper.set_title("S21 and S11, 50 ohm single-ended in, 100 ohm differential out", fontsize=10)
    upper.legend(fontsize=7, ncol=5, loc="lower center")
    lower.set_xlabel("frequency (GHz)")
    lower.set_xlim(span[0] / 1e9, span[1] / 1e9)
    return finish(figure, path, f"Shaded: {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz. "
                                f"Source: {caption}")


def plot_compress(records, path, caption, marked="tt"):
    """Output power, transducer gain and PAE against available input power."""
    if marked not in records:
        raise MeasureError(f"no compression record at {marked} to mark OP1dB on")
    figure, (power, gain, pae) = plt.subplots(1, 3, figsize=SIZE)
    for index, (corner, record) in enumerate(records.items()):
        pav_dbm = dbm(record.pav)
        style = dict(color=colour(corner, index), label=corner)
        power.plot(pav_dbm, dbm(record.pout), **style)
        gain.plot(pav_dbm, record.gain_db, **style)
        pae.plot(pav_dbm, 100 * record.pae, **style)

    record = records[marked]
    power.plot(record.ip1db_dbm, record.op1db_dbm, "o", color=colour(marked, 0),
               markerfacecolor="white")
    power.annotate(f"OP1dB {record.op1db_dbm:.2f} dBm ({marked})",
                   (record.ip1db_dbm, record.op1db_dbm), xytext=(-8, 12),
                   textcoords="offset points", ha="right", fontsize=7)
    gain.plot(record.ip1db_dbm, record.gain_ss_db - 1, "o", color=colour(marked, 0),
              markerfacecolor="white")

    for axes, label in ((power, "output power (dBm)"), (gain, "transducer gain (dB)"),
                        (pae, "PAE (%)")):
        axes.set_xlabel("available input power (dBm)")
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    pae.legend(fontsize=7, loc="upper left")
    figure.suptitle("Large signal at 170 GHz, 100 ohm differential load", fontsize=10)
    return finish(figure, path, f"Source: {caption}")


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

AM_PM_COLUMNS = ("corner", "freq_ghz", "pav_dbm", "pout_dbm", "gain_db", "phase_deg")
IM3_COLUMNS = ("corner", "spacing_hz", "pav_dbm", "pout_tone_dbm", "im3_dbm")


def read_records(path, columns):
    """Comment lines and columns of a record CSV, numbers as arrays, corner as text."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not comments:
        raise MeasureError(f"{path}: no comment line names the run")
    if len(body) < 2:
        raise MeasureError(f"{path}: no data rows")

    rows = list(csv.DictReader(body))
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    table = {}
    for name in columns:
        values = [row[name] for row in rows]
        if any(value is None or not value.strip() for value in values):
            raise MeasureError(f"{path}: column {name} has an empty field")
        if name == "corner":
            table[name] = np.array([value.strip() for value in values])
            continue
        try:
            table[name] = np.array([float(value) for value in values])
        except ValueError:
            raise MeasureError(f"{path}: column {name} holds a field that is not a number") from None
        if not np.isfinite(table[name]).all():
            raise MeasureError(f"{path}: column {name} holds a non-finite value")
    return comments, table


def ordered(values):
    """Distinct values in order of first appearance."""
    return list(dict.fromkeys(values.tolist()))


def spread(values, count=5):
    """A few values spread evenly over those given."""
    values = sorted(values)
    if len(values) <= count:
        return values
    picks = np.linspace(0, len(values) - 1, count).round().astype(int)
    return [values[index] for index in picks]


def plot_am_pm(csv_path, path, band=BAND):
    """AM-AM as gain and AM-PM as phase change against input power, a pair per corner."""
    comments, table = read_records(csv_path, AM_PM_COLUMNS)
    lo, hi = band[0] / 1e9, band[1] / 1e9
    inside = sorted({value for value in table["freq_ghz"].tolist() if lo <= value <= hi})
    if not inside:
        raise MeasureError(f"{csv_path}: no frequency from {lo:g} to {hi:g} GHz")
    chosen = spread(inside)
    corners = ordered(table["corner"])

    figure, axes = plt.subplots(2, len(corners), figsize=SIZE, sharex=True, squeeze=False)
    for column, corner in enumerate(corners):
        gain, phase = axes[0, column], axes[1, column]
        for index, freq in enumerate(chosen):
            rows = (table["corner"] == corner) & (table["freq_ghz"] == freq)
            if rows.sum() < 2:
                raise MeasureError(f"{csv_path}: fewer than two points at {corner}, {freq:g} GHz")
            order = np.argsort(table["pav_dbm"][rows])
            pav = table["pav_dbm"][rows][order]
            shift = table["phase_deg"][rows][order]
            shift = shift - shift[0]
            gain.plot(pav, table["gain_db"][rows][order], color=f"C{index}", label=f"{freq:g} GHz")
            phase.plot(pav, shift, color=f"C{index}")
        gain.set_title(corner, fontsize=9)
        for one in (gain, phase):
            one.grid(alpha=0.3)
            one.tick_params(labelsize=7)
    axes[0, 0].set_ylabel("gain (dB)", fontsize=8)
    axes[1, 0].set_ylabel("phase change (deg)", fontsize=8)
    figure.supxlabel("available input power (dBm)", fontsize=8, y=0.04)
    axes[0, 0].legend(fontsize=6)
    figure.suptitle("AM-AM and AM-PM, phase from the lowest drive", fontsize=10)
    return finish(figure, path, f"Model: {'; '.join(comments)}")


def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(value) >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def plot_im3(csv_path, path):
    """IM3 in dBc against output power a tone, a line per tone spacing."""
    comments, table = read_records(csv_path, IM3_COLUMNS)
    corners = ordered(table["corner"])
    spacings = sorted(set(table["spacing_hz"].tolist()))

    figure, axes = plt.subplots(1, len(corners), figsize=SIZE, sharey=True, squeeze=False)
    for panel, corner in zip(axes[0], corners):
        for index, spacing in enumerate(spacings):
            rows = (table["corner"] == corner) & (table["spacing_hz"] == spacing)
            if rows.sum() == 0:
                continue
            if rows.sum() < 2:
                raise MeasureError(f"{csv_path}: fewer than two points at {corner}, "
                                   f"{spacing:g} Hz spacing")
            order = np.argsort(table["pav_dbm"][rows])
            tone = table["pout_tone_dbm"][rows][order]
            panel.plot(tone, table["im3_dbm"][rows][order] - tone, color=f"C{index}",
                       linestyle="-" if index == 0 else "--", label=hertz(spacing))
        panel.set_title(corner, fontsize=9)
        panel.grid(alpha=0.3)
        panel.tick_params(labelsize=7)
    axes[0, 0].set_ylabel("IM3 (dBc)", fontsize=8)
    figure.supxlabel("output power a tone (dBm)", fontsize=8, y=0.04)
    axes[0, 0].legend(fontsize=6, title="tone spacing", title_fontsize=6)
    figure.suptitle("Two-tone third-order intermodulation at 170 GHz", fontsize=10)
    return finish(figure, path, f"Model: {'; '.join(comments)}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def datasheet(args):
    corners = list(touchstone.corners(args.config))
    curves, caption = sp_runs(corners)
    plot_sp(curves, args.out / "s21_s11.png", caption)
    records, caption = compress_runs(corners, simulate=not args.reuse, config=args.config)
    plot_compress(records, args.out / "compress.png", caption)

    for corner in corners:
        s21 = db(curves[corner].s[:, 1, 0])
        at_170 = float(np.interp(170e9, curves[corner].f, s21))
        print(f"plots: {corner}: S21 at 170 GHz {at_170:.2f} dB, "
              f"OP1dB {records[corner].op1db_dbm:.2f} dBm")
    return [args.out / "s21_s11.png", args.out / "compress.png"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m karvo.plots")
    plots = parser.add_subparsers(dest="plot", required=True, metavar="PLOT")

    command = plots.add_parser("datasheet", help="S21, S11 and compression at every corner")
    command.add_argument("--out", type=Path, default=PLOTS)
    command.add_argument("--config", default=touchstone.CONFIG)
    command.add_argument("--reuse", action="store_true",
                         help="draw from the compress runs already in build/")
    command.set_defaults(draw=datasheet)

    for name, draw in (("am-pm", plot_am_pm), ("im3", plot_im3)):
        command = plots.add_parser(name, help=f"{name} plot from a model record CSV")
        command.add_argument("csv", type=Path)
        command.add_argument("png", type=Path)
        command.set_defaults(draw=lambda args, draw=draw: [draw(args.csv, args.png)])

    args = parser.parse_args(argv)
    try:
        written = args.draw(args)
    except (MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
