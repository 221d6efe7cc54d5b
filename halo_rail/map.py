import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from halo_rail import kit
from halo_rail.spice import render
from halo_rail.tools import alarm, cpu_line

SCRIPTS = Path(__file__).resolve().parent.parent / "yosys"
INSTANCE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\(\s*$")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg"}


class MapError(Exception):
    pass


def scan(lines, tool):
    """Every line a tool printed; a warning or an error fails the step with that line."""
    found = alarm(lines)
    if found is not None:
        raise MapError(f"{tool} printed: {found}")


def run_yosys(script, folder, name):
    if shutil.which("yosys") is None:
        raise MapError("yosys is not on PATH")
    path = (Path(folder) / f"{name}.ys").resolve()
    path.write_text(script)
    log = (Path(folder) / f"{name}.log").resolve()
    # ABC hangs where TERM is unset and TMPDIR is long, so both are set for the child.
    environment = dict(os.environ, TMPDIR="/tmp")
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    done = subprocess.run(["yosys", "-l", str(log), "-s", str(path)], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, env=environment)
    printed = (done.stdout + done.stderr).splitlines()
    if done.returncode != 0:
        unknown = next((line.strip() for line in printed if "is not part of the design" in line), None)
        if unknown is not None:
            raise MapError(f"Yosys stops on a cell that neither the design nor the library holds: {unknown}; "
                           f"instantiate only cells of the library, or describe that logic for Yosys to map")
        tail = "; ".join(line.strip() for line in printed[-3:])
        raise MapError(f"yosys failed on {path.name} (exit {done.returncode}): {tail}")
    scan(printed, "yosys")
    return printed


def instances(text):
    """Cell type of every instance in a flat netlist that Yosys wrote."""
    found = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "module":
            inside = True
            continue
        if words[0] == "endmodule":
            inside = False
            continue
        match = INSTANCE.match(line)
        if inside and match and match.group(1) not in KEYWORDS:
            found[match.group(2)] = match.group(1)
    if not found:
        raise MapError("the mapped netlist holds no instance")
    return found


def check_cells(found, cells):
    """Every instance must be a cell of our library."""
    foreign = sorted({cell for cell in found.values() if cell not in cells})
    if foreign:
        raise MapError(f"the mapped netlist holds cells that the library does not: {', '.join(foreign)}; "
                       f"instantiate only cells of the library, or describe that logic for Yosys to map")
    counts = {}
    for cell in found.values():
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def map_corner(design, top, lib_dir, corner, cells, out):
    merged = Path(lib_dir) / corner / f"halo_rail_{corner}.lib"
    singles = [Path(lib_dir) / corner / f"{cell}.lib" for cell in cells]
    for path in [merged] + singles:
        if not path.exists():
            raise MapError(f"{path} is missing: build the library of {corner} first")
    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.v"
    internal = folder / "internal.txt"
    for path in (netlist, internal):
        path.unlink(missing_ok=True)
    run_yosys(render("map.ys.j2", SCRIPTS, merged=merged.resolve(), design=Path(design).resolve(), top=top,
                     netlist=netlist.resolve(), internal=internal.resolve()), folder, "map")
    run_yosys(render("read.ys.j2", SCRIPTS, libraries=[path.resolve() for path in singles]), folder, "read")
    for path in (netlist, internal):
        if not path.exists():
            raise MapError(f"yosys wrote no {path}")
    check_internal(internal.read_text())
    return check_cells(instances(netlist.read_text()), cells)


def check_internal(listing):
    """Yosys cells that no library cell took, such as the flip-flops of a register, which the study can't time.
    The listing holds one MODULE/CELL a line."""
    left = sorted({line.split("/", 1)[-1] for line in listing.split()})
    if left:
        raise MapError(f"the mapped design keeps cells that no library cell took ({len(left)}: {', '.join(left[:3])}"
                       f"{', ...' if len(left) > 3 else ''}); the study takes combinational designs, so give it one "
                       f"without registers or latches")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.map",
                                     description="Map a design onto the written libraries with Yosys.")
    parser.add_argument("--design", default="designs/csp.v")
    parser.add_argument("--top", default="csp")
    parser.add_argument("--lib", default="build/lib", help="folder of the written libraries, one folder per corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--cells", nargs="+", default=kit.CELLS)
    parser.add_argument("--out", default="build/map")
    args = parser.parse_args(argv)
    try:
        for corner in args.corners:
            counts = map_corner(args.design, args.top, args.lib, corner, args.cells, args.out)
            listed = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
            print(f"map {corner}: {sum(counts.values())} cells ({listed})")
    except (MapError, OSError) as error:
        print(f"map: design {args.top} ({args.design}): {error}", file=sys.stderr)
        return 1
    print(cpu_line("map", "Yosys", len(args.corners)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
