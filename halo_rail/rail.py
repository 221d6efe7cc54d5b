import argparse
import itertools
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from halo_rail import kit, spice

SWEEP = (1e8, 1e11, 20)    # Hz, first and last frequency and points a decade
BAND = (1e9, 1e10)         # Hz, where the path decks ring (near 4.5 GHz at tt)
FIT_BOUND = 0.02           # of |Y| at every frequency of the band
TOTAL_BOUND = 0.05         # branch capacitances against the capacitance at the first frequency of the sweep
MOST_BRANCHES = 2
STEPS = 300                # most Levenberg-Marquardt steps of one fit
AGREE = 1e-6               # of |Y|, the current into the cell against the current out of it


class RailError(Exception):
    pass


# DECKS

def vectors(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def vector_name(vector):
    return "".join(str(level) for level in vector.values()) or "none"


def deck(cell, name, vector, drive, vdd, temp, models, file):
    """One AC run of the cell alone with every input on a source at its level. drive is "rails" (VDD and the
    high inputs move together against VSS and the low inputs), "output" (a current into the output) or an input
    pin."""
    if drive not in ("rails", "output", *cell["inputs"]):
        raise RailError(f"{name} has no input {drive}")
    if len(cell["outputs"]) != 1:
        raise RailError(f"{name} has {len(cell['outputs'])} outputs, and the rail step takes one")
    output = f"n_{cell['outputs'][0]}"
    inputs = []
    for pin in cell["inputs"]:
        moving = (drive == "rails" and vector[pin] == 1) or drive == pin
        inputs.append((pin, f"n_{pin}", f"{vdd * vector[pin]:g}", 1 if moving else 0))
    nodes = []
    for port in cell["ports"]:
        nodes.append({"VDD": "vdd_i", "VSS": "vss_i"}.get(port, f"n_{port}"))
    first, last, points = SWEEP
    return spice.render("rail.sp.j2", title=f"rail {name} {vector_name(vector)} {drive}", models=models, temp=temp,
                        vdd=vdd, supply_ac=1 if drive == "rails" else 0, inputs=inputs, output=output,
                        output_ac=1 if drive == "output" else 0, nodes=nodes, cell=name, points=points,
                        start=f"{first:g}", stop=f"{last:g}", file=file)


# MEASUREMENT

def column(data, name):
    """A column of wrdata, whose names ngspice writes in lower case."""
    if name.lower() not in data:
        raise RailError(f"the run left no {name}")
    return np.asarray(data[name.lower()], float)


def current(data, source):
    return column(data, f"real(i({source}))") + 1j * column(data, f"imag(i({source}))")


def rail_admittance(data, cell, vector):
    """Admittance between the rails, the current drawn from VDD and the high inputs; the current returned
    through VSS and the low inputs must match it."""
    high = [f"vin{pin}" for pin in cell["inputs"] if vector[pin] == 1]
    low = [f"vin{pin}" for pin in cell["inputs"] if vector[pin] == 0]
    drawn = -(current(data, "vdd") + sum((current(data, source) for source in high), 0))
    returned = current(data, "vss") + sum((current(data, source) for source in low), 0)
    mismatch = np.max(np.abs(drawn - returned) / np.abs(drawn))
    if mismatch > AGREE:
        raise RailError(f"the current drawn from VDD and the current returned through VSS differ by {mismatch:.2e} of it")
    return drawn


def pin_admittance(data, cell, vector, pin):
    """Admittance of one input toward VDD (with the other high inputs) and toward VSS (with the low ones)."""
    toward = {"vdd": current(data, "vdd"), "vss": current(data, "vss")}
    for other in cell["inputs"]:
        if other != pin:
            rail = "vdd" if vector[other] == 1 else "vss"
            toward[rail] = toward[rail] + current(data, f"vin{other}")
    return toward


def hold_resistance(data, output):
    """Resistance of the device that holds the output, at the lowest frequency of the sweep."""
    impedance = column(data, f"real(v({output}))") + 1j * column(data, f"imag(v({output}))")
    if impedance[0].real <= 0:
        raise RailError(f"the output {output} is held by no device ({impedance[0].real:g} ohm)")
    return float(impedance[0].real)


def capacitance(frequency, admittance):
    """Mean capacitance over the band and its largest departure from that mean."""
    band = in_band(frequency)
    values = np.asarray(admittance)[band].imag / (2 * np.pi * np.asarray(frequency)[band])
    mean = float(np.mean(values))
    return mean, float(np.max(np.abs(values - mean)) / abs(mean)) if mean else float("inf")


# FIT

def in_band(frequency):
    frequency = np.asarray(frequency, float)
    band = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    if np.count_nonzero(band) < 4:
        raise RailError(f"the sweep holds {np.count_nonzero(band)} points between {BAND[0]:g} and {BAND[1]:g} Hz")
    return band


def model(branches, omega):
    """Admittance of series R and C branches in parallel."""
    return sum(1j * omega * c / (1 + 1j * omega * r * c) for r, c in branches)


def _values(params):
    """(R, C) pairs of the logarithms, held to 1 uOhm to 1 TOhm and 1 zF to 1 nF so that a branch that fades
    cannot overflow."""
    pairs = np.asarray(params, float).reshape(-1, 2)
    return np.exp(np.clip(pairs, np.log([1e-6, 1e-21]), np.log([1e12, 1e-9])))


def _relative(params, omega, admittance):
    branches = _values(params)
    error = (model(branches, omega) - admittance) / np.abs(admittance)
    return np.concatenate([error.real, error.imag])


def _refine(start, omega, admittance):
    """Levenberg-Marquardt on the logarithms of R and C, from a start of (R, C) pairs."""
    params = np.log(np.asarray(start, float).ravel())
    residual = _relative(params, omega, admittance)
    damping = 1e-3
    for _ in range(STEPS):
        jacobian = np.empty((residual.size, params.size))
        for index in range(params.size):
            moved = params.copy()
            moved[index] += 1e-7
            jacobian[:, index] = (_relative(moved, omega, admittance) - residual) / 1e-7
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ residual)
        trial = _relative(params + step, omega, admittance)
        if trial @ trial < residual @ residual:
            params, residual, damping = params + step, trial, damping / 3
        else:
            damping *= 5
        if damping > 1e12:
            break
    return [tuple(float(value) for value in pair) for pair in _values(params)]


def worst_error(branches, omega, admittance):
    return float(np.max(np.abs(model(branches, omega) - admittance) / np.abs(admittance)))


def fit(frequency, admittance, count):
    """count series R and C branches fitted over the band, with their worst error over |Y| there."""
    band = in_band(frequency)
    omega = 2 * np.pi * np.asarray(frequency, float)[band]
    admittance = np.asarray(admittance)[band]
    if np.any(admittance == 0):
        raise RailError("the admittance is zero in the band")
    impedance = 1 / admittance
    elastance = float(np.mean(-omega * impedance.imag))
    if elastance <= 0:
        raise RailError("the admittance is not capacitive in the band")
    r, c = max(float(np.mean(impedance.real)), 1e-3), 1 / elastance
    if count == 1:
        starts = [[(r, c)]]
    else:
        starts = [[(r * low, c * share), (r * high, c * (1 - share))]
                  for low, high, share in ((0.1, 10, 0.5), (0.05, 5, 0.7), (0.3, 30, 0.3))]
    found = []
    for start in starts:
        branches = _refine(start, omega, admittance)
        found.append((worst_error(branches, omega, admittance), branches))
    error, branches = min(found, key=lambda item: item[0])
    return sorted(branches), error


def fit_rails(frequency, admittance, where):
    """The fewest branches that hold the bound, and the error of one branch beside them. Their capacitances must
    add up to the capacitance at the first frequency of the sweep, as series R and C branches do, so that a
    conductance between the rails is not taken for a large capacitor."""
    tried = {}
    low = float(np.asarray(admittance)[0].imag / (2 * np.pi * np.asarray(frequency, float)[0]))
    for count in range(1, MOST_BRANCHES + 1):
        branches, error = fit(frequency, admittance, count)
        tried[count] = error
        if error <= FIT_BOUND:
            total = sum(c for _, c in branches)
            if abs(total / low - 1) > TOTAL_BOUND:
                raise RailError(f"{where}: the branches hold {total * 1e15:.3f} fF where the admittance at "
                                f"{frequency[0] / 1e9:g} GHz gives {low * 1e15:.3f} fF, past {TOTAL_BOUND:.0%}, so the "
                                f"rails have a path that is not a series R and C")
            return {"branches": [{"r": r, "c": c} for r, c in branches], "fit_error": error,
                    "one_branch_error": tried[1], "low_c": low}
    raise RailError(f"{where}: {MOST_BRANCHES} series R and C branches miss the admittance by {error:.1%} of it between "
                    f"{BAND[0] / 1e9:g} and {BAND[1] / 1e9:g} GHz, past {FIT_BOUND:.0%}")


# STEP

class Rail:
    def __init__(self, corner, cells, kit_dir, out, workers):
        prepared = kit.load(kit_dir, corner)
        self.corner = corner
        self.vdd, self.temp = prepared["corner"]["vdd"], prepared["corner"]["temp"]
        missing = [cell for cell in cells if cell not in prepared["cells"]]
        if missing:
            raise RailError(f"the kit step of {corner} holds no {' '.join(missing)}")
        self.cells = {cell: prepared["cells"][cell] for cell in cells}
        self.out = Path(out) / corner
        self.runner = spice.Runner(Path(out) / "run" / corner, workers)

    def jobs(self):
        jobs = []
        for name, cell in self.cells.items():
            models = spice.models(self.corner, cell["netlist"])
            for vector in vectors(cell["inputs"]):
                for drive in ("rails", "output", *cell["inputs"]):
                    file = f"{name}_{vector_name(vector)}_{drive}.txt"
                    text = deck(cell, name, vector, drive, self.vdd, self.temp, models, file)
                    jobs.append(spice.Job(file[:-4], text, [file], tag=(name, vector, drive), account=name))
        return jobs

    def run(self):
        found = {}
        for job in self.runner.run(self.jobs()):
            name, vector, drive = job.tag
            cell = self.cells[name]
            data = job.results[job.files[0]]
            where = f"{name} {vector_name(vector)} at {self.corner}"
            entry = found.setdefault(name, {}).setdefault(vector_name(vector), {"vector": vector, "pins": {}})
            try:
                frequency = column(data, "frequency")
                if drive == "rails":
                    entry.update(fit_rails(frequency, rail_admittance(data, cell, vector), where))
                elif drive == "output":
                    entry["hold_r"] = hold_resistance(data, f"n_{cell['outputs'][0]}")
                else:
                    entry["pins"][drive] = {}
                    for rail, admittance in pin_admittance(data, cell, vector, drive).items():
                        value, spread = capacitance(frequency, admittance)
                        entry["pins"][drive][rail] = {"c": value, "spread": spread}
            except RailError as error:
                raise RailError(f"{where}, {drive} run: {error}") from None
        return found

    def write(self, found):
        self.out.mkdir(parents=True, exist_ok=True)
        for name, entries in found.items():
            text = json.dumps({"cell": name, "corner": self.corner, "vdd": self.vdd, "band_hz": list(BAND),
                               "fit_bound": FIT_BOUND, "vectors": list(entries.values())}, indent=1)
            (self.out / f"{name}.json").write_text(text + "\n")


def report(corner, found):
    for name, entries in found.items():
        for key, entry in entries.items():
            branches = ", ".join(f"{branch['r']:.1f} ohm and {branch['c'] * 1e15:.3f} fF" for branch in entry["branches"])
            pins = "; ".join(f"{pin} {values['vdd']['c'] * 1e15:.3f} fF to VDD, {values['vss']['c'] * 1e15:.3f} fF to VSS"
                             for pin, values in entry["pins"].items())
            print(f"  {name} {key}: {len(entry['branches'])} branch{'es' if len(entry['branches']) > 1 else ''} "
                  f"({branches}), worst error {entry['fit_error']:.2%} (one branch {entry['one_branch_error']:.2%}); "
                  f"output held by {entry['hold_r']:.0f} ohm; {pins}")
    errors = [(entry["fit_error"], name, key) for name, entries in found.items() for key, entry in entries.items()]
    top = max(errors)
    print(f"rail {corner}: {len(errors)} vectors of {len(found)} cells, worst fit error {top[0]:.2%} ({top[1]} {top[2]}), "
          f"{sum(len(entry['branches']) > 1 for entries in found.values() for entry in entries.values())} with two "
          f"branches")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.rail",
                                     description="Fit the element between the rails of each cell and input vector "
                                                 "from AC runs of the cell alone.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="+", default=kit.CELLS)
    parser.add_argument("--kit", default="build/kit")
    parser.add_argument("--out", default="build/rail")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        rail = Rail(args.corner, args.cells, args.kit, args.out, args.jobs)
        found = rail.run()
        report(args.corner, found)
        rail.write(found)
    except (RailError, kit.KitError, spice.SpiceError) as error:
        print(f"rail: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"rail {args.corner}: {rail.runner.runs} AC runs, ngspice CPU {rail.runner.cpu:.1f} s, process CPU "
          f"{own.ru_utime + own.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
