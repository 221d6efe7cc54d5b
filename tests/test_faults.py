import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from halo_rail import kit

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def entries():
    return tomllib.loads((ROOT / "signoff" / "halo-rail.toml").read_text())["fault"]


def patched_copy(tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "halo_rail", copy / "halo_rail")
    run = subprocess.run(["patch", "-p1", "-i", str(FAULTS / name)], cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return copy


@pytest.mark.parametrize("entry", entries(), ids=lambda entry: entry["name"])
def test_every_fault_patch_says_what_it_is_and_applies(tmp_path, entry):
    path = ROOT / entry["patch"]
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")
    patched_copy(tmp_path, path.name)


def test_every_patch_has_an_entry():
    assert sorted(path.name for path in FAULTS.glob("*.patch")) == sorted(Path(entry["patch"]).name for entry in entries())


def test_nor4_length_doubles_exactly_one_length(tmp_path):
    copy = patched_copy(tmp_path, "nor4_length.patch")
    out = tmp_path / "kit"
    script = f"from halo_rail import kit; kit.prepare('tt', kit.CELLS, {str(out)!r})"
    env = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-c", script], cwd=copy, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    clean = kit.read_netlists(kit.CELLS)
    changed = []
    for name in kit.CELLS:
        written = kit.parse_subckt((out / "netlists" / f"{name}.spice").read_text(), name)
        for before, after in zip(clean[name].devices, written.devices):
            if before != after:
                changed.append((name, before, after))
        assert len(written.devices) == len(clean[name].devices)
    assert len(changed) == 1
    name, before, after = changed[0]
    assert name == "sg13g2_nor4_2" and before.kind == "pmos"
    assert after.l == pytest.approx(2 * before.l)
    assert (after.w, after.gate, after.drain, after.source) == (before.w, before.gate, before.drain, before.source)


def test_package_microhenry_writes_each_inductor_a_thousand_times_larger(tmp_path):
    copy = patched_copy(tmp_path, "package_microhenry.patch")
    script = "from halo_rail import package; print(package.inductors('\\n'.join(package.supplies(1.2, 2.0))))"
    env = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-c", script], cwd=copy, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "{'vdd': 2e-06, 'vss': 2e-06}"
