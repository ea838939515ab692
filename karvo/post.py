# ------------------------------------------------------------------------------
# post.py
# Bench figures from ngspice wrdata output
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from karvo.measure import (WIDE, MeasureError, band_min, compression, gmax, kick_decay,
                           lm_figures, lm_from_caps, mason_u, read_figures, read_wrdata, rollet,
                           smatrix, sp_figures, stability_figures, stage_figures, value_at,
                           vector)


def sp(args):
    path = args.dir / "sp.txt"
    data = read_wrdata(path)
    freq = vector(data, "frequency", path).real
    return sp_figures(freq, smatrix(data, (1, 2), path))


def driver(args):
    path = args.dir / "driver.txt"
    data = read_wrdata(path)
    freq = vector(data, "frequency", path).real
    return stability_figures(freq, smatrix(data, (1, 2), path), f0=args.f0)


def cm(args):
    path = args.dir / "cm.txt"
    data = read_wrdata(path)
    freq = vector(data, "frequency", path).real
    figures = {}
    for stage, ports in (("drv", (1, 2)), ("core", (3, 4))):
        for name, value in stability_figures(freq, smatrix(data, ports, path),
                                             f0=args.f0).items():
            figures[f"{stage}_cm_{name}"] = value
    return figures


def kick(args):
    path = args.dir / "kick.txt"
    data = read_wrdata(path)
    names = list(data)
    if names[0] != "time":
        raise MeasureError(f"{path}: the scale is '{names[0]}', not time")
    if len(names) < 2:
        raise MeasureError(f"{path}: no responses")
    time = data["time"]

    # responses in kick order, one spacing apart
    figures = {}
    for index, name in enumerate(names[1:]):
        figures[f"kick_{name}_db"] = kick_decay(time, data[name],
                                                args.first + index * args.spacing,
                                                settle=args.settle, window=args.spacing)
    figures["kick_db_min"] = min(figures.values())
    return figures


def lm(args):
    path = args.dir / "lm.txt"
    data = read_wrdata(path)
    freq = vector(data, "frequency", path).real
    s_lm = smatrix(data, (1, 2), path)
    s_tied = smatrix(data, (3, 4), path)
    figures = lm_figures(freq, s_lm, s_tied, f0=args.f0)
    figures["k_lm_min"] = band_min(freq, rollet(s_lm)[0], *WIDE)
    figures["k_tied_min"] = band_min(freq, rollet(s_tied)[0], *WIDE)

    # sizing from the operating point that the deck logged
    caps = read_figures(args.dir / "run.log", ("cm1_ff", "cm2_ff", "lm_used_ph"))
    formula = lm_from_caps(caps["cm1_ff"] * 1e-15, caps["cm2_ff"] * 1e-15, f=args.f0) * 1e12
    figures["lm_formula_ph"] = formula
    figures["lm_error_pct"] = 100 * abs(caps["lm_used_ph"] - formula) / formula
    return figures


def stage(args):
    path = args.dir / "stage.txt"
    data = read_wrdata(path)
    freq = vector(data, "frequency", path).real
    return stage_figures(freq, smatrix(data, (1, 2), path), smatrix(data, (3, 4), path),
                         f0=args.f0)


def gain_bound(args):
    path = args.dir / "gmax.txt"
    data = read_wrdata(path)
    freq = vector(data, "frequency", path).real
    figures = {}
    for ports, current in (((1, 2), "15"), ((3, 4), "20"), ((5, 6), "25")):
        s = smatrix(data, ports, path)
        figures[f"gmax_{current}_db"] = value_at(freq, gmax(s), args.f0)
        figures[f"u_{current}_db"] = value_at(freq, mason_u(s), args.f0)
        figures[f"k_{current}"] = value_at(freq, rollet(s)[0], args.f0)

    # a passive two-port's Gmax is its least loss, taken here as positive
    figures["balun_loss_db"] = -value_at(freq, gmax(smatrix(data, (7, 8), path)), args.f0)
    return figures


def compress(args):
    path = args.dir / "compress.txt"
    data = read_wrdata(path)
    time = vector(data, "time", path)
    result = compression(time, vector(data, "vs", path), vector(data, "vout", path),
                         vector(data, "psup", path), stop=args.stop, start=args.start,
                         f0=args.f0, rs=args.rs, rl=args.rl, periods=args.periods,
                         small=args.small)
    return result.figures()


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python -m karvo.post",
                                  description="Print bench figures as 'name = number'.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name, measure, help, f0=None):
        """A bench's subcommand: its run folder DIR and, where it has one, --f0."""
        command = benches.add_parser(name, help=help)
        command.add_argument("dir", type=Path, metavar="DIR")
        if f0:
            command.add_argument("--f0", type=number, default=170e9, help=f0)
        command.set_defaults(measure=measure)
        return command

    bench("sp", sp, "band, K and delta from DIR/sp.txt")
    bench("driver", driver, "driver K, delta and Gmax from DIR/driver.txt",
          f0="frequency of Gmax, Hz")
    bench("cm", cm, "common-mode K and delta of both stages from DIR/cm.txt",
          f0="frequency of Gmax, Hz")
    bench("lm", lm, "middle-node gain step from DIR/lm.txt", f0="frequency, Hz")
    bench("stage", stage, "output stage Gmax, K and U at its own terminals from DIR/stage.txt",
          f0="frequency, Hz")
    bench("gmax", gain_bound, "bare cascode Gmax and U, balun loss, from DIR/gmax.txt",
          f0="frequency, Hz")

    command = bench("kick", kick, "decay after each kick from DIR/kick.txt")
    command.add_argument("--first", type=number, required=True, help="first kick, s")
    command.add_argument("--spacing", type=number, required=True, help="time between kicks, s")
    command.add_argument("--settle", type=number, default=1e-9,
                         help="time allowed for the tenfold decay, s")

    command = bench("compress", compress, "OP1dB, Psat and PAE from DIR/compress.txt",
                    f0="drive frequency, Hz")
    command.add_argument("--stop", type=number, required=True, help="end of the ramp, s")
    command.add_argument("--start", type=number, help="first window, s (default: drive onset)")
    command.add_argument("--rs", type=number, default=50.0, help="source resistance, ohm")
    command.add_argument("--rl", type=number, default=100.0, help="load resistance, ohm")
    command.add_argument("--periods", type=int, default=4, help="periods a window")
    command.add_argument("--small", type=int, default=3,
                         help="windows for the small-signal gain")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.measure(args)
    except MeasureError as error:
        print(f"karvo.post {args.bench}: error: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known, so a failure leaves stdout empty
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
