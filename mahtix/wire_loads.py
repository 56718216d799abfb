"""Margins with the wire loads doubled"""
import argparse
import csv
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

DOUBLED_WIRE = "cwire=3e-16"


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


def render(found, run):
    """The margins as a reStructuredText table, for doc/wire_loads.rst to include."""
    lines = [f".. Written by python3 -m mahtix.wire_loads from the values.csv of {run}; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Corner", "     - Limit", "     - 0.15 fF", "     - 0.30 fF", "     - Margin, 0.15 fF",
             "     - Margin, 0.30 fF", "     - Move"]
    for pair in found:
        unit = f" {pair.unit}" if pair.unit else ""
        sign = "at least" if pair.bound == "min" else "at most"
        cells = [pair.nominal_row, pair.where, f"{sign} {pair.limit:g}{unit}", f"{pair.nominal:g}", f"{pair.doubled:g}",
                 f"{pair.margin(pair.nominal):.4g}", f"{pair.margin(pair.doubled):.4g}", f"{pair.move:+.4g}"]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a whole signoff run")
    parser.add_argument("--limits", default="signoff/mahtix.limits.toml")
    parser.add_argument("--run", required=True, help="the run that made the values, as the page names it")
    parser.add_argument("--output", default="doc/wire_loads_table.rst")
    args = parser.parse_args()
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
