import argparse
import sys
import tomllib
from pathlib import Path


class CornerError(Exception):
    pass


def pending_keys(text):
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


def open_corners(limits_text, libs, pending_text, name="halo-rail"):
    """Corners of the specification: each has a merged Liberty file or stands on the pending list, and no
    Liberty file is built for a corner that the specification does not name.

    Returns {corner: 'lib' or 'pending'}; raises for a corner with neither, or a Liberty file of another corner."""
    try:
        corners = [entry["name"] for entry in tomllib.loads(limits_text).get("corner", [])]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CornerError(f"can't read the corners of the limits file: {error}") from None
    if not corners:
        raise CornerError("the limits file names no corner")
    keys = pending_keys(pending_text)
    found = {}
    for corner in corners:
        row = f"{name}:liberty:{corner}/present"
        if corner in libs and row in keys:
            raise CornerError(f"corner {corner} has a Liberty file, so the pending row {row} must go")
        if corner in libs:
            found[corner] = "lib"
        elif row in keys:
            found[corner] = "pending"
        else:
            raise CornerError(f"corner {corner} has no Liberty file and no pending row {row}")
    unnamed = sorted(set(libs) - set(corners))
    if unnamed:
        raise CornerError(f"corner {', '.join(unnamed)} has a Liberty file but is not a corner of the limits file")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m halo_rail.corners",
                                     description="Every corner of the specification has a Liberty file or a pending row.")
    parser.add_argument("--limits", default="signoff/halo-rail.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--lib", default="build/lib")
    args = parser.parse_args(argv)
    try:
        limits = Path(args.limits).read_text()
        pending = Path(args.pending).read_text()
        libs = {path.parent.name for path in Path(args.lib).glob("*/halo_rail_*.lib") if path.name == f"halo_rail_{path.parent.name}.lib"}
        found = open_corners(limits, libs, pending)
    except (CornerError, OSError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    for corner, state in found.items():
        print(f"corners: {corner} {'has its Liberty file' if state == 'lib' else 'is open on the pending list'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
