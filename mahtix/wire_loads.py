"""Margins with the wire loads doubled"""
import argparse
import csv
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DOUBLED_WIRE = "cwire=3e-16"
# Figures of the loop bench's doubled-wire run (make wire2x), each with the row that holds it at the
# nominal load and that row's place in a values table
LOOP_ROWS = (("locked", "lock_tt_rs"), ("spur_dbc", "spur"))
LOOP_WHERE = "tt fallback=0"
LINE = re.compile(r"^(\w+) = (\S+)$")


class WireLoadError(RuntimeError):
    """A values table or limits file that cannot give a row's two figures."""


@dataclass
class Pair:
    row: str
    nominal_row: str
    where: str
    unit: str
    bound: str
    limit: float
    nominal: float
    doubled: float

    def margin(self, value):
        return value - self.limit if self.bound == "min" else self.limit - value

    @property
    def move(self):
        return self.margin(self.doubled) - self.margin(self.nominal)


def read_values(path):
    """Every figure of a signoff values table as {(row, where): value}, with each row's unit."""
    path = Path(path)
    if not path.exists():
        raise WireLoadError(f"no values table at {path}")
    values, units = {}, {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise WireLoadError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise WireLoadError(f"{path}: {line['row']} at {line['where']} has no number: {line['value']!r}")
            values[(line["row"], line["where"])] = value
            units[line["row"]] = line["unit"]
    return values, units


def doubled_rows(table):
    """The rows run with the wire loads doubled, each with the row of the same figure at the nominal
    load, its bound and its limit."""
    rows = table["spec"]
    found = []
    for row in rows:
        if row.get("at", {}).get("cwire") != 3.0e-16:
            continue
        settings = {key: value for key, value in row.get("at", {}).items() if key != "cwire"}
        nominal = [other for other in rows if other["figure"] == row["figure"] and "cwire" not in other.get("at", {})
                   and all(other.get("at", {}).get(key) == value for key, value in settings.items())]
        # Of rows that differ only in their corners, the one at the same corners
        if len(nominal) > 1:
            nominal = [other for other in nominal if other.get("corners") == row.get("corners")]
        if len(nominal) != 1:
            raise WireLoadError(f"{row['name']}: {len(nominal)} rows at the nominal load share its figure {row['figure']}")
        bound = "min" if "min" in row else "max"
        found.append((row["name"], nominal[0]["name"], bound, float(row[bound])))
    if not found:
        raise WireLoadError("the limits hold no row with the wire loads doubled")
    return found


def corner_temperatures(table):
    """Each corner's own temperature, as a values table writes it (temp=125)."""
    return {corner["name"]: f"temp={float(corner['temp']):g}" for corner in table.get("corner", [])}


def nominal_where(parts, values, row, temperatures):
    """The place of the nominal row's figure that matches a doubled-wire place without its wire load.
    The dco rows sweep temperature, and their doubled-wire runs take the corner's own."""
    candidates = [parts]
    if parts and parts[0] in temperatures:
        candidates.append(parts[:1] + [temperatures[parts[0]]] + parts[1:])
    for candidate in candidates:
        key = " ".join(candidate)
        if (row, key) in values:
            return key
    raise WireLoadError(f"no figure of {row} at the nominal load matches {' '.join(parts)}")


def pairs(values, units, limits):
    """Each doubled-wire figure beside the same row's figure at the nominal load."""
    table = tomllib.loads(Path(limits).read_text())
    temperatures = corner_temperatures(table)
    found = []
    for row, nominal_row, bound, limit in doubled_rows(table):
        places = sorted(where for name, where in values if name == row)
        if not places:
            raise WireLoadError(f"the values table has no figure of {row}")
        for where in places:
            parts = [part for part in where.split() if part != DOUBLED_WIRE]
            nominal = values[(nominal_row, nominal_where(parts, values, nominal_row, temperatures))]
            found.append(Pair(row, nominal_row, " ".join(parts), units.get(row, ""), bound, limit, nominal,
                              values[(row, where)]))
    return found


def list_table(comment, headers, rows):
    """A reStructuredText list-table under a comment line, one list of cells a row."""
    lines = [f".. {comment}", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [headers, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def limit_text(pair):
    unit = f" {pair.unit}" if pair.unit else ""
    return f"{'at least' if pair.bound == 'min' else 'at most'} {pair.limit:g}{unit}"


def render(found, run):
    """The margins as a reStructuredText table, for doc/wire_loads.rst to include."""
    headers = ["Row", "Corner", "Limit", "0.15 fF", "0.30 fF", "Margin, 0.15 fF", "Margin, 0.30 fF", "Move"]
    rows = [[pair.nominal_row, pair.where, limit_text(pair), f"{pair.nominal:g}", f"{pair.doubled:g}",
             f"{pair.margin(pair.nominal):.4g}", f"{pair.margin(pair.doubled):.4g}", f"{pair.move:+.4g}"]
            for pair in found]
    return list_table(f"Written by python3 -m mahtix.wire_loads from the values.csv of {run}; do not edit by hand.",
                      headers, rows)


def loop_log(path):
    """The lock and spur that the loop bench printed in a log, as {figure: value}. A loop that did not
    lock prints no spur, which is then None."""
    path = Path(path)
    if not path.exists():
        raise WireLoadError(f"no loop bench log at {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match or match[1] not in dict(LOOP_ROWS):
            continue
        if match[1] in found:
            raise WireLoadError(f"{path} prints {match[1]} twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise WireLoadError(f"{path}: {match[1]} has no number: {match[2]!r}")
    if "locked" not in found:
        raise WireLoadError(f"{path} has no locked figure, so the loop bench did not run to its end")
    if found["locked"] not in (0, 1):
        raise WireLoadError(f"{path}: locked is {found['locked']:g}, neither 0 nor 1")
    if found["locked"] == 1 and "spur_dbc" not in found:
        raise WireLoadError(f"{path}: the loop locked and printed no spur")
    return {figure: found.get(figure) for figure, _ in LOOP_ROWS}


def loop_pairs(figures, limits, values=None):
    """The doubled-wire loop figures as Pairs beside the nominal rows' figures at tt where a values
    table gives them (else None), and their limits."""
    table = {row["name"]: row for row in tomllib.loads(Path(limits).read_text())["spec"]}
    found = []
    for figure, row_name in LOOP_ROWS:
        if row_name not in table:
            raise WireLoadError(f"the limits hold no row {row_name}")
        row = table[row_name]
        bound = "min" if "min" in row else "max"
        nominal = None
        if values is not None:
            if (row_name, LOOP_WHERE) not in values[0]:
                raise WireLoadError(f"the values table has no figure of {row_name} at {LOOP_WHERE}")
            nominal = values[0][(row_name, LOOP_WHERE)]
        found.append(Pair(row_name, row_name, LOOP_WHERE, row.get("unit", ""), bound, float(row[bound]), nominal,
                          figures[figure]))
    return found


def render_loop(found, run):
    """The doubled-wire loop run's figures as a reStructuredText table."""
    def shown(value, missing):
        return missing if value is None else f"{value:g}"

    headers = ["Row", "Corner", "Limit", "0.15 fF", "0.30 fF", "Margin, 0.30 fF"]
    rows = [[pair.nominal_row, pair.where, limit_text(pair), shown(pair.nominal, "not given"),
             shown(pair.doubled, "not printed, not locked"),
             "not locked" if pair.doubled is None else f"{pair.margin(pair.doubled):.4g}"]
            for pair in found]
    return list_table(f"Written by python3 -m mahtix.wire_loads --loop-log from the loop bench log of {run}; do not "
                      "edit by hand.", headers, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", help="values.csv of a whole signoff run")
    parser.add_argument("--limits", default="signoff/mahtix.limits.toml")
    parser.add_argument("--run", required=True, help="the run that made the values or the loop log, as the page names it")
    parser.add_argument("--output", default=None, help="the table to write (doc/wire_loads_table.rst, or "
                        "doc/wire_loads_loop_table.rst with --loop-log)")
    parser.add_argument("--loop-log", default=None, help="log of the loop bench with the wire loads doubled")
    args = parser.parse_args()
    if args.loop_log is not None:
        found = loop_pairs(loop_log(args.loop_log), args.limits, read_values(args.values) if args.values else None)
        output = args.output or "doc/wire_loads_loop_table.rst"
        Path(output).write_text(render_loop(found, args.run))
        for pair in found:
            print(f"{pair.nominal_row} at {pair.where} with the wire loads doubled: "
                  f"{'not printed' if pair.doubled is None else f'{pair.doubled:g}'} {pair.unit}", flush=True)
        print(f"wrote {output}")
        return
    if args.values is None:
        raise WireLoadError("give the values.csv of a whole signoff run, or a loop log with --loop-log")
    args.output = args.output or "doc/wire_loads_table.rst"
    values, units = read_values(args.values)
    found = pairs(values, units, args.limits)
    Path(args.output).write_text(render(found, args.run))
    for pair in found:
        print(f"{pair.nominal_row} at {pair.where}: {pair.nominal:g} -> {pair.doubled:g} {pair.unit}, margin move "
              f"{pair.move:+.4g}", flush=True)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except (WireLoadError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"wire loads: {error}", file=sys.stderr)
        sys.exit(1)
