import argparse
import json
import os
import sys
from pathlib import Path

from halo_rail import kit, measure, rerun, rewrite, spice
from halo_rail.rerun import RerunError


def rows_of(records):
    return [{"path": record["name"], "start": record["start"], "end": record["end"], "edge": edge, **entry}
            for record in records for edge, entry in record["edges"].items()]


def report(rows):
    """Every path and edge with its error, each miss, then the worst; returns the worst ratio."""
    top = rerun.worst(rows)
    for row in rows:
        print(f"{row['path']} {row['start']} to {row['end']}, start {row['edge']}: OpenSTA {row['sta_ps']:.1f} ps, "
              f"ngspice {row['ngspice_ps']:.1f} ps, error {row['sta_ps'] / row['ngspice_ps'] - 1:+.1%}, "
              f"ratio {row['ratio']:.3f}")
    for row in sorted(rows, key=lambda row: -row["ratio"]):
        if row["ratio"] > 1:
            print(f"miss: path delay {row['path']} to {row['end']}, start {row['edge']}: ratio {row['ratio']:.3f}")
    print(f"worst path delay: {top['path']} to {top['end']}, start {top['edge']}: OpenSTA {top['sta_ps']:.1f} ps, "
          f"ngspice {top['ngspice_ps']:.1f} ps")
    return top["ratio"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.bench_paths",
                                     description="OpenSTA's held path delays against ngspice runs of the rewritten "
                                                 "decks at ideal supplies.")
    parser.add_argument("--paths", required=True, help="paths.json of the time step at this corner")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True, help="SPICE file holding the cells")
    parser.add_argument("--header", help="model and corner lines to include, as signoff writes them")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cache", default="build/cache/paths")
    parser.add_argument("--out", default="build/bench/paths")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    models = spice.models(args.corner, netlist, args.header)
    try:
        study = rerun.Study(args.paths, args.lib, netlist, models)
        runner = spice.Runner(Path(args.out) / "run", args.jobs, cache=args.cache)
        rows = rows_of(study.run(runner))
        delay_ratio = report(rows)
    except (RerunError, rewrite.RewriteError, spice.SpiceError, kit.KitError, measure.MeasureError, OSError) as error:
        print(f"path delay bench failed: {error}", file=sys.stderr)
        return 1
    (Path(args.out) / "paths.json").write_text(json.dumps(rows, indent=1) + "\n")
    print(f"decks: {runner.hits} from the cache in {args.cache}, {runner.runs} run by ngspice, CPU {runner.cpu:.1f} s, "
          f"{runner.total_iterations} transient iterations")
    print(f"delay_ratio = {delay_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
