import argparse
import os
import sys
from pathlib import Path

import numpy as np

from halo_rail import package, spice

INDUCTANCE = 2e-9          # H per supply pin, the hand value
PEAK = 2e-3                # A, top of the triangle
RAMP = 100e-12             # s, each side of the triangle
START = 100e-12            # s, first corner of the triangle
MAX_STEP = 1e-12           # s
INNER = 0.2                # of each ramp, left out at both ends where the slope turns
RELATIVE = 0.01            # of the hand value
FILE = "package.txt"


class BenchError(Exception):
    pass


def ramps():
    """(name, begin, end, dI/dt) of both sides of the triangle."""
    return [("rising", START, START + RAMP, PEAK / RAMP), ("falling", START + RAMP, START + 2 * RAMP, -PEAK / RAMP)]


def deck(vdd, inductance=None):
    """The written package network with the triangle drawn between its local rails."""
    supplies = package.supplies(vdd, package.INDUCTANCE if inductance is None else inductance)
    corners = [(0.0, 0.0), (START, 0.0), (START + RAMP, PEAK), (START + 2 * RAMP, 0.0)]
    return spice.render("package.sp.j2", supplies=supplies,
                        triangle=" ".join(f"{time:.6e} {current:.6e}" for time, current in corners),
                        step=f"{MAX_STEP / 2:.3e}", stop=f"{START + 3 * RAMP:.6e}", max_step=f"{MAX_STEP:.3e}",
                        file=FILE)


def judge(data, vdd):
    """Ground bounce v(vss_i) and supply droop VDD - v(vdd_i) on the inner part of each ramp against L*dI/dt;
    returns the rows and the worst error over 1 % of the hand value."""
    for column in ("time", "v(vdd_i)", "v(vss_i)"):
        if column not in data:
            raise BenchError(f"the run left no {column}")
    time = np.asarray(data["time"], float)
    waves = {"ground bounce": np.asarray(data["v(vss_i)"], float),
             "supply droop": vdd - np.asarray(data["v(vdd_i)"], float)}
    rows = []
    for name, begin, end, slope in ramps():
        inside = (time >= begin + INNER * (end - begin)) & (time <= end - INNER * (end - begin))
        if np.count_nonzero(inside) < 3:
            raise BenchError(f"the run holds {np.count_nonzero(inside)} samples on the inner part of the {name} ramp")
        hand = INDUCTANCE * slope
        for figure, wave in waves.items():
            values = wave[inside]
            worst = values[np.argmax(np.abs(values - hand))]
            rows.append({"ramp": name, "figure": figure, "hand": hand, "mean": float(np.mean(values)),
                         "worst": float(worst), "reversed": bool(np.mean(values) * hand < 0),
                         "ratio": float(abs(worst - hand) / (RELATIVE * abs(hand)))})
    return rows, max(row["ratio"] for row in rows)


def report(rows):
    for row in rows:
        print(f"{row['ramp']} ramp, {row['figure']}: {row['mean'] * 1e3:+.3f} mV mean, {row['worst'] * 1e3:+.3f} mV "
              f"worst, against L*dI/dt {row['hand'] * 1e3:+.3f} mV, ratio {row['ratio']:.4f}")
        if row["reversed"]:
            print(f"miss: {row['figure']} on the {row['ramp']} ramp has the opposite sign of L*dI/dt: "
                  f"the current runs the wrong way through the network")
        elif row["ratio"] > 1:
            print(f"miss: {row['figure']} on the {row['ramp']} ramp is {row['worst'] / row['hand'] - 1:+.1%} "
                  f"off L*dI/dt")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.bench_package",
                                     description="L*dI/dt of a triangular current drawn through the package "
                                                 "network that the path decks use, against the hand value.")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.2)))
    parser.add_argument("--out", default="build/bench/package")
    args = parser.parse_args(argv)
    text = deck(args.vdd)
    try:
        written = package.inductors(text)
        print(f"package network as written: {written['vdd'] * 1e9:g} nH to vdd_i, {written['vss'] * 1e9:g} nH to "
              f"vss_i; hand value {INDUCTANCE * 1e9:g} nH")
        runner = spice.Runner(Path(args.out) / "run", 1)
        (job,) = runner.run([spice.Job("package", text, [FILE])])
        rows, network_ratio = judge(job.results[FILE], args.vdd)
    except (package.PackageError, spice.SpiceError, BenchError, OSError) as error:
        print(f"package network bench failed: {error}", file=sys.stderr)
        return 1
    report(rows)
    print(f"ngspice: {job.iterations} transient iterations, CPU {job.cpu:.2f} s")
    print(f"network_ratio = {network_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
