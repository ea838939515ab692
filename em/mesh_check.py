# ------------------------------------------------------------------------------
# mesh_check.py
# L_m on the sweep's mesh against a finer one
# ------------------------------------------------------------------------------

import argparse
import datetime
import json
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

FREQUENCIES_GHZ = [60, 170, 280]
OUT = "build/em"
RECORD = "doc/records/em_mesh_check.txt"

# largest change from the sweep's mesh to the finer one; L must hold well
# inside the 3 % that L_m is judged by
L_BOUND = 0.02
Q_BOUND = 0.10


def read_touchstone(path, count):
    frequencies, matrices, numbers = [], [], []
    with open(path) as stream:
        for line in stream:
            line = line.split("!")[0].strip()
            if not line or line.startswith("#"):
                continue
            numbers.extend(float(token) for token in line.split())
    block = 1 + 2 * count * count
    if len(numbers) % block:
        raise ValueError(f"{path}: {len(numbers)} numbers do not make blocks of {block}")
    for start in range(0, len(numbers), block):
        values = np.array(numbers[start + 1:start + block])
        frequencies.append(numbers[start])
        matrices.append((values[0::2] + 1j * values[1::2]).reshape(count, count))
    return frequencies, matrices


def run(name, coil_mesh, gnd_mesh):
    command = [sys.executable, os.path.join(HERE, "lm_coil.py"), "--name", name,
               "--coil-mesh", str(coil_mesh), "--gnd-mesh", str(gnd_mesh),
               "--frequencies", *[str(f) for f in FREQUENCIES_GHZ], "--out", OUT]
    path = os.path.join(OUT, name + ".json")
    if os.path.exists(path):
        os.remove(path)
    print("== " + " ".join(command), flush=True)
    status = subprocess.call(command)
    if not os.path.exists(path):
        raise SystemExit(f"mesh check: {name} wrote no record (exit {status})")
    with open(path) as stream:
        record = json.load(stream)
    return status, record


def figures(record):
    import solve
    count = len(record["terminals"]["a"]) + len(record["terminals"]["b"])
    frequencies, matrices = read_touchstone(record["touchstone"], count)
    values = {}
    for frequency, matrix in zip(frequencies, matrices):
        values[frequency] = solve.series_branch(matrix, [record["terminals"]["a"], record["terminals"]["b"]],
                                                frequency)
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--coarse", type=float, nargs=2, default=(1.0, 3.0), metavar=("COIL", "GND"))
    parser.add_argument("--fine", type=float, nargs=2, default=(0.7, 1.5), metavar=("COIL", "GND"))
    options = parser.parse_args()

    runs = []
    for name, (coil, gnd) in (("lm_coil_coarse", options.coarse), ("lm_coil_fine", options.fine)):
        status, record = run(name, coil, gnd)
        runs.append((name, coil, gnd, status, record, figures(record)))

    problems = []
    for name, _, _, status, record, _ in runs:
        if status or record["failed_ghz"]:
            problems.append(f"{name} failed at {record['failed_ghz']} GHz (exit {status})")

    lines = ["L_m mesh check", "==============", "",
             f"Made by `make em-mesh-check` (em/mesh_check.py) on {datetime.date.today()}, outside CI.",
             "The L_m structure of em/lm_coil.py was solved on the sweep's mesh and on a finer",
             "one at three frequencies, with 2 threads. L and Q are those of the series branch",
             "between the CE collector taps (terminal a) and the CB emitter taps (terminal b),",
             "each terminal's ports sharing its current equally and each terminal's shunt",
             "admittance to ground removed.", "",
             "The two meshes are listed below, with the largest element on the coil's metal",
             "(buses, strips and drawn join) and on the gnd metal.", "",
             "| Mesh | Coil metal (um) | Gnd metal (um) | Tetrahedra | Run time (s) | Peak memory (GB) |",
             "|---|---|---|---|---|---|"]
    for name, coil, gnd, _, record, _ in runs:
        lines.append(f"| {name.split('_')[-1]} | {coil:g} | {gnd:g} | {record['mesh']['tetrahedra']} | "
                     f"{record['run_seconds']:.0f} | {record['peak_memory_gb']:.1f} |")
    lines += ["", "L and Q at each frequency on both meshes, and the fine mesh's change:", "",
              "| f (GHz) | L coarse (pH) | L fine (pH) | Change of L (%) | Q coarse | Q fine | Change of Q (%) |",
              "|---|---|---|---|---|---|---|"]
    coarse, fine = runs[0][5], runs[1][5]
    for frequency in FREQUENCIES_GHZ:
        if frequency not in coarse or frequency not in fine:
            lines.append(f"| {frequency} | missing | | | | | |")
            problems.append(f"no result at {frequency} GHz on both meshes")
            continue
        (l1, q1), (l2, q2) = coarse[frequency], fine[frequency]
        dl, dq = (l2 - l1) / l1, (q2 - q1) / q1
        lines.append(f"| {frequency} | {l1 * 1e12:.2f} | {l2 * 1e12:.2f} | {dl * 100:+.1f} | "
                     f"{q1:.1f} | {q2:.1f} | {dq * 100:+.1f} |")
        if abs(dl) > L_BOUND or abs(dq) > Q_BOUND:
            problems.append(f"at {frequency} GHz L moves {dl * 100:+.1f} % and Q {dq * 100:+.1f} %")
    lines.append("")
    if problems:
        lines.append("The check fails: " + "; ".join(problems) + ".")
    else:
        lines.append(f"Every change is within {L_BOUND * 100:g} % on L and {Q_BOUND * 100:g} % on Q, "
                     "so the sweep's mesh stands.")
    with open(RECORD, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
