import fnmatch
from pathlib import Path

import pytest

from halo_rail import kit, spice

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
CASES = Path(__file__).resolve().parent / "cases"
MISS = "study:miss:"
BUDGET = "study:budget:"


def listed_misses(text, prefix=MISS):
    rows = {}
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and not words[0].startswith("#") and words[0].startswith(prefix):
            rows[words[0][len(prefix):]] = words[1] if len(words) > 1 else ""
    return rows


def judge_miss(name, ok, message, rows, prefix=MISS):
    """A failing case stays in as a listed miss: it passes only while its row stands, and a row must go once it passes."""
    listed = [pattern for pattern in rows if fnmatch.fnmatchcase(name, pattern)]
    if ok:
        assert not listed, f"{name} passes now: remove the row {prefix}{listed[0]} from signoff/pending"
    else:
        assert listed, f"{name}: {message} (not on the pending list)"
        print(f"listed {prefix}{listed[0]}: {name}: {message}")


@pytest.fixture
def listed():
    rows = listed_misses(PENDING.read_text())
    return lambda name, ok, message: judge_miss(name, ok, message, rows)


@pytest.fixture
def budgeted():
    """A budget that is not held passes only while its row stands in signoff/pending."""
    rows = listed_misses(PENDING.read_text(), BUDGET)
    return lambda name, ok, message: judge_miss(name, ok, message, rows, BUDGET)


@pytest.fixture
def garbled_output(monkeypatch):
    """Makes spice.read_wrdata add a line of the given text to every file before it reads it."""
    def plant(line):
        read = spice.read_wrdata

        def garbled(path):
            with open(path, "a") as handle:
                handle.write(line)
            return read(path)

        monkeypatch.setattr(spice, "read_wrdata", garbled)
    return plant


# WRITTEN PATH CASE
# The cells and the tt header of the deck in tests/cases/written_path.sp.

@pytest.fixture(scope="module")
def cells():
    return kit.read_netlists(["sg13g2_inv_1", "sg13g2_nand2_1"])


@pytest.fixture(scope="module")
def header():
    return kit.read_header((CASES / "header_tt.lib").read_text())
