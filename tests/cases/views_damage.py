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
