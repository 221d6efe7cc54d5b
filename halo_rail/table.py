import bisect

from liberty.parser import parse_liberty


class TableError(Exception):
    pass


def _segment(axis, value):
    """Index of the interval that holds value; the end intervals extend beyond the axis."""
    if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise TableError(f"index {axis} is not strictly increasing with two or more points")
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def linear(axis, values, x):
    if len(values) != len(axis):
        raise TableError(f"{len(values)} values under an index of {len(axis)}")
    i = _segment(axis, x)
    share = (x - axis[i]) / (axis[i + 1] - axis[i])
    return values[i] + share * (values[i + 1] - values[i])


def bilinear(index_1, index_2, values, x, y):
    """Liberty's lookup: bilinear inside the table, linear extrapolation from the end intervals."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"values are not {len(index_1)} by {len(index_2)}")
    i, j = _segment(index_1, x), _segment(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


# LIBERTY TABLES AS READ

def _floats(text):
    return [float(word) for word in str(text).strip('"').replace("\\", " ").replace(",", " ").split()]


def _lut(group):
    index_1 = group["index_1"]
    index_2 = group["index_2"]
    values = group["values"]
    if index_1 is None or values is None:
        raise TableError(f"table {group.group_name} has no index_1 or values")
    index_1 = _floats(index_1[0] if isinstance(index_1, list) else index_1)
    rows = [_floats(row) for row in (values if isinstance(values, list) else [values])]
    if index_2 is None:
        if len(rows) != 1:
            raise TableError(f"one-axis table {group.group_name} holds {len(rows)} rows")
        return index_1, None, rows[0]
    return index_1, _floats(index_2[0] if isinstance(index_2, list) else index_2), rows


def read_tables(text, cell_name):
    """Energy and transition tables of one cell, keyed by (pin, when), from Liberty text or a parsed library."""
    if isinstance(text, str):
        try:
            library = parse_liberty(text)
        except Exception as error:
            raise TableError(f"can't parse the Liberty file: {error}") from None
    else:
        library = text
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == cell_name]
    if len(cells) != 1:
        raise TableError(f"the Liberty file holds {len(cells)} cells named {cell_name}")
    energy, hidden, transition = {}, {}, {}
    for pin in cells[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for group in pin.get_groups("internal_power"):
            when = str(group["when"]).strip('"') if group["when"] is not None else ""
            related = group["related_pin"]
            tables = {kind: _lut(group.get_groups(kind)[0]) for kind in ("rise_power", "fall_power") if group.get_groups(kind)}
            if related is None:
                hidden[(name, when)] = tables
            else:
                energy[(str(related).strip('"'), when)] = tables
        for group in pin.get_groups("timing"):
            when = str(group["when"]).strip('"') if group["when"] is not None else ""
            related = str(group["related_pin"]).strip('"')
            transition[(related, when)] = {kind: _lut(group.get_groups(kind)[0])
                                           for kind in ("rise_transition", "fall_transition", "cell_rise", "cell_fall")
                                           if group.get_groups(kind)}
    return energy, hidden, transition


def lookup(tables, key, kind, what):
    if key not in tables or kind not in tables[key]:
        raise TableError(f"the Liberty file has no {kind} for {what} (pin {key[0]}, when {key[1]})")
    return tables[key][kind]
