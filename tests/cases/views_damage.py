"""Deliberate test bug, used only by the tests (never part of the product).

Damaged copies of the committed views, made by code (never committed), for tests/test_3_views.py:

- lef_pin_moved: the first signal pin of the first macro that has one gets its first RECT
  moved 1 um to the right, off its pin shape in the layout.
- lib_delay_halved: in the given Liberty text, the cell_rise table of the first timing group of
  the first cell with arcs has every value halved.
- lib_value_set: one value of one named table set to a given number (a test writes there the
  value of the faster side condition, which the table must not hold).
- lib_pin_caps_set: an input pin's capacitance attributes set to given numbers, or removed (a test
  writes there 0, a doubled value, the other edge's value or the least state's value).
- lib_table_scaled: every value (or the named entries) of one table of one timing or
  internal_power group multiplied by a factor, or by a factor per entry (the case
  c-liberty-numbers' damage, written again on a file characterised after the case), or the
  table removed.
- lib_leakage_state_removed, lib_cell_leakage_scaled: one leakage_power state of a cell removed;
  its cell_leakage_power multiplied by a factor.

Each returns the damaged text and what was damaged, so a test can say what it expected to be caught.
"""
import re

SHIFT = 1.0   # um


def lef_pin_moved(text: str) -> tuple[str, dict]:
    lines = text.splitlines(keepends=True)
    macro = pin = None
    for i, line in enumerate(lines):
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro, pin = w[1], None
        elif w[0] == "PIN":
            pin = w[1]
        elif w[0] == "USE" and pin and w[1] != "SIGNAL":
            pin = None                     # a rail: not this one
        elif w[0] == "RECT" and pin:
            x0, y0, x1, y1 = (float(v) for v in w[1:5])
            indent = line[: len(line) - len(line.lstrip())]
            lines[i] = f"{indent}RECT {x0 + SHIFT:g} {y0:g} {x1 + SHIFT:g} {y1:g} ;\n"
            return "".join(lines), {"macro": macro, "pin": pin, "rect": (x0, y0, x1, y1)}
    raise AssertionError("no signal pin in the LEF")


def lib_delay_halved(text: str) -> tuple[str, dict]:
    cell = pin = related = None
    lines = text.splitlines(keepends=True)
    i = 0
    while i < len(lines):
        line = lines[i]
        if m := re.match(r"\s*cell \((\w+)\)", line):
            cell = m.group(1)
        elif m := re.match(r"\s*pin \((\w+)\)", line):
            pin = m.group(1)
        elif m := re.match(r'\s*related_pin : "([\w ]+)";', line):
            related = m.group(1)
        elif re.match(r"\s*cell_rise \(", line):
            j = i
            while "values" not in lines[j]:
                j += 1
            k = j + 1
            while not lines[k].strip().startswith(");"):
                lines[k] = re.sub(r'"([^"]*)"', lambda m: '"' + ",".join(
                    f"{float(v) / 2:.5g}" for v in m.group(1).split(",")) + '"', lines[k])
                k += 1
            return "".join(lines), {"cell": cell, "output": pin, "related": related}
        i += 1
    raise AssertionError("no cell_rise table in the Liberty")


def lib_value_set(text: str, cell: str, output: str, related: str, kind: str, i: int, j: int,
                  value: float) -> tuple[str, dict]:
    """In the given Liberty text, the value [i][j] (row i: index_1, column j: index_2) of table
    `kind` of cell's timing group from `related` to `output` set to `value` (four significant
    digits, as the writer writes)."""
    lines = text.splitlines(keepends=True)
    here = pin = None
    for n, line in enumerate(lines):
        if m := re.match(r"\s*cell \((\w+)\)", line):
            here = m.group(1)
        elif m := re.match(r"\s*pin \((\w+)\)", line):
            pin = m.group(1)
        elif (m := re.match(r'\s*related_pin : "([\w ]+)";', line)) and here == cell and pin == output \
                and related in m.group(1).split():
            k = n
            while not re.match(rf"\s*{kind} \(", lines[k]):
                k += 1
            while "values" not in lines[k]:
                k += 1
            k += i + 1 if lines[k].rstrip().endswith("\\") else i
            row = re.search(r'"([^"]*)"', lines[k])
            values = row.group(1).split(",")
            was = float(values[j])
            values[j] = f"{value:.4g}"
            lines[k] = lines[k][:row.start(1)] + ",".join(values) + lines[k][row.end(1):]
            return "".join(lines), {"cell": cell, "output": output, "related": related, "kind": kind,
                                    "point": (i, j), "was": was, "now": float(values[j])}
    raise AssertionError(f"no {kind} table from {related} to {cell}/{output} in the Liberty")


CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")


def lib_pin_caps_set(text: str, cell: str, pin: str, values: dict) -> tuple[str, dict]:
    """In the given Liberty text, the attributes named in `values` (of CAP_ATTRS) of cell's input
    pin set to the given numbers (four significant digits, as the writer writes), or removed where
    the number is None."""
    lines = text.splitlines(keepends=True)
    here = None
    for n, line in enumerate(lines):
        if m := re.match(r"\s*cell \((\w+)\)", line):
            here = m.group(1)
        elif here == cell and re.match(rf"\s*pin \({re.escape(pin)}\) {{", line):
            was, k = {}, n + 1
            while not lines[k].strip() == "}":
                attr = re.match(r"\s*(\w+) : ([^;]+);", lines[k])
                if attr and attr.group(1) in values:
                    was[attr.group(1)] = float(attr.group(2))
                    new = values[attr.group(1)]
                    indent = lines[k][: len(lines[k]) - len(lines[k].lstrip())]
                    lines[k] = "" if new is None else f"{indent}{attr.group(1)} : {new:.4g};\n"
                k += 1
            missing = set(values) - set(was)
            assert not missing, f"{cell}/{pin} has no {', '.join(sorted(missing))} in the Liberty"
            return "".join(lines), {"cell": cell, "pin": pin, "was": was, "now": values}
    raise AssertionError(f"no pin {pin} in cell {cell} of the Liberty")


def lib_table_scaled(text: str, cell: str, output: str, group: str, related: str, kind: str,
                     factor, entries=None) -> tuple[str, dict]:
    """In the given Liberty text, table `kind` of cell's `group` (timing | internal_power) of pin
    `output` whose related_pin is exactly `related`: each value multiplied by `factor` (a number,
    or rows of numbers, one per entry), only at `entries` [(row, column)] if given; factor None
    removes the table. Four significant digits, as the writer writes."""
    lines = text.splitlines(keepends=True)
    here = pin = section = None
    for n, line in enumerate(lines):
        if m := re.match(r"\s*cell \((\w+)\)", line):
            here = m.group(1)
        elif m := re.match(r"\s*pin \((\w+)\)", line):
            pin = m.group(1)
        elif m := re.match(r"\s*(timing|internal_power) \(\) {", line):
            section = m.group(1)
        elif (m := re.match(r'\s*related_pin : "([\w ]+)";', line)) and here == cell and pin == output \
                and section == group and m.group(1) == related:
            k = n + 1
            while k < len(lines) and not re.match(rf"\s*{kind} \(", lines[k]):
                if re.match(r"\s*(timing|internal_power|pin|cell) \(", lines[k]):
                    k = len(lines)
                    break
                k += 1
            if k == len(lines):
                raise AssertionError(f"{cell}/{output} {group} {related}: no {kind} table in the Liberty")
            start, row = k, 0
            while "values" not in lines[k]:
                k += 1
            k += 1
            was = []
            while not lines[k].strip().startswith(");"):
                quoted = re.search(r'"([^"]*)"', lines[k])
                values = [float(v) for v in quoted.group(1).split(",")]
                was.append(values)
                if factor is not None:
                    new = []
                    for col, v in enumerate(values):
                        f = factor[row][col] if isinstance(factor, (list, tuple)) else factor
                        new.append(v * f if entries is None or (row, col) in entries else v)
                    lines[k] = lines[k][:quoted.start(1)] + ",".join(f"{v:.4g}" for v in new) + lines[k][quoted.end(1):]
                row += 1
                k += 1
            if factor is None:               # the table removed: its header to its closing brace
                end = k
                while lines[end].strip() != "}":
                    end += 1
                del lines[start:end + 1]
            return "".join(lines), {"cell": cell, "output": output, "group": group, "related": related,
                                    "kind": kind, "was": was}
    raise AssertionError(f"no {group} group from {related!r} to {cell}/{output} in the Liberty")


def lib_leakage_state_removed(text: str, cell: str, when: str) -> str:
    """The leakage_power group of `cell` for state `when` removed."""
    start = text.index(f"  cell ({cell}) {{")
    at = text.index(f'      when : "{when}";', start)
    begin = text.rindex("    leakage_power () {", start, at)
    end = text.index("    }\n", at) + len("    }\n")
    return text[:begin] + text[end:]


def lib_cell_leakage_scaled(text: str, cell: str, factor: float) -> str:
    """`cell`'s cell_leakage_power multiplied by `factor`."""
    start = text.index(f"  cell ({cell}) {{")
    m = re.compile(r"    cell_leakage_power : ([^;]+);").search(text, start)
    return text[:m.start(1)] + f"{float(m.group(1)) * factor:.4g}" + text[m.end(1):]
