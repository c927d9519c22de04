"""Results table of a sign-off run, in RST for the datasheet and Markdown for the README."""

import argparse
import csv
import fnmatch
import itertools
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("schematic", "configured", "layout")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SAMPLE = re.compile(r"(.+) sample (\d+)")
STATISTIC = re.compile(r"(.+), (\S+) of (\d+) samples")
TYPICAL = ("tt", "typ", "typ")


class ResultsError(Exception):
    """A configuration or a values.csv that cannot give the table."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float
    maximum: float
    stretch: bool
    corners: list
    samples: int
    statistic: str
    variants: list
    specification: bool

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None

    def within(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def margin(self, value):
        margins = [value - self.minimum] if self.minimum is not None else []
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def bases(self):
        """The where of each run without its sample: corner, then the at conditions."""
        return {" ".join([corner, *variant]): corner
                for corner in self.corners for variant in self.variants}


@dataclass
class Figure:
    value: float
    base: str
    sample: int = 0
    count: int = 0


@dataclass
class Figures:
    rows: dict = field(default_factory=dict)

    def of(self, row, corner):
        return [figure for figure in self.rows.get(row.name, []) if figure.base.split()[0] == corner]


# Configuration

def read_toml(path, parents=()):
    """The tables of a configuration and its includes, each [[spec]] marked with its file."""
    path = Path(path)
    if path.resolve() in parents:
        raise ResultsError("%s includes itself" % path)
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise ResultsError("cannot read %s (%s)" % (path, error.strerror or error)) from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError("%s: %s" % (path, error)) from None

    for entry in config.get("spec", []):
        entry["_specification"] = path.name.endswith(".limits.toml")
    included = config.pop("include", [])
    merged = {"name": config.get("name"), "spec": [], "corner": []}
    for other in [included] if isinstance(included, str) else included:
        part = read_toml(ROOT / other, (*parents, path.resolve()))
        merged["spec"] += part["spec"]
        merged["corner"] += part["corner"]
    merged["spec"] += config.get("spec", [])
    named = {entry.get("name") for entry in merged["corner"]}
    merged["corner"] += [entry for entry in config.get("corner", []) if entry.get("name") not in named]
    return merged


def at_text(value):
    """A condition's value as signoff writes it in a run's name."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ResultsError("at holds %r, which is not a number or a word" % (value,))
    return str(value)


def read_config(path):
    config = read_toml(path)
    corners = config["corner"]
    if not corners:
        raise ResultsError("%s has no [[corner]]" % path)
    names = [corner["name"] for corner in corners]
    typical = [corner["name"] for corner in corners
               if (corner.get("process"), corner.get("res", "typ"), corner.get("cap", "typ")) == TYPICAL]

    rows = []
    for entry in config["spec"]:
        name = entry.get("name", "")
        if not name or name in [row.name for row in rows]:
            raise ResultsError("%s: the [[spec]] row %r needs a name of its own" % (path, name))
        chosen = entry.get("corners") or []
        unknown = [corner for corner in chosen if corner not in names]
        if unknown:
            raise ResultsError("%s: row %s names the unknown corner %s" % (path, name, ", ".join(unknown)))
        samples = entry.get("samples", 0)
        if samples and not chosen:
            if not typical:
                raise ResultsError("%s: row %s has samples but there is no typical corner" % (path, name))
            chosen = typical[:1]

        # signoff names a run by the at keys in sorted order, in lower case
        conditions = sorted(entry.get("at", {}).items())
        lists = [value if isinstance(value, list) else [value] for _, value in conditions]
        variants = [tuple("%s=%s" % (key.lower(), at_text(value)) for (key, _), value in zip(conditions, combination))
                    for combination in itertools.product(*lists)]
        rows.append(Row(name=name, figure=entry.get("figure", ""), unit=entry.get("unit", ""),
                        about=entry.get("about", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                        stretch=bool(entry.get("stretch", False)), corners=list(chosen or names),
                        samples=samples, statistic=entry.get("statistic", "worst"), variants=variants,
                        specification=entry["_specification"]))
    return config.get("name") or Path(path).stem, names, rows


def read_pending(path, config_name):
    """Rows of the configuration that the list of open items holds."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError("cannot read %s (%s)" % (path, error.strerror or error)) from None
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")]
    return lambda row: any(fnmatch.fnmatchcase("%s:spec:%s" % (config_name, row), key) for key in keys)


# values.csv

def number(text, where):
    if not NUMBER.fullmatch(text.strip()):
        raise ResultsError("%s: '%s' is not a number" % (where, text))
    value = float(text)
    if not math.isfinite(value):
        raise ResultsError("%s: '%s' is not a finite number" % (where, text))
    return value


def place(row, where, value, line):
    """The figure of one line, with its corner and conditions checked against the row."""
    bases = row.bases()
    if row.samples and row.statistic != "worst":
        match = STATISTIC.fullmatch(where)
        if not match or match.group(2) != row.statistic:
            raise ResultsError("%s: row %s is the %s of its samples, and '%s' does not say so"
                               % (line, row.name, row.statistic, where))
        base, count, sample = match.group(1), int(match.group(3)), 0
    elif row.samples:
        match = SAMPLE.fullmatch(where)
        if not match:
            raise ResultsError("%s: row %s has samples, and '%s' names none" % (line, row.name, where))
        base, count, sample = match.group(1), 0, int(match.group(2))
    else:
        base, count, sample = where, 0, 0
    if base not in bases:
        raise ResultsError("%s: row %s has no run at '%s' (expected %s)"
                           % (line, row.name, base, ", ".join(sorted(bases))))
    return Figure(value, base, sample, count)


def read_values(path, rows):
    rows = {row.name: row for row in rows}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream, strict=True))
    except OSError as error:
        raise ResultsError("cannot read %s (%s)" % (path, error.strerror or error)) from None
    except csv.Error as error:
        raise ResultsError("%s: %s" % (path, error)) from None

    if not lines:
        raise ResultsError("%s is empty" % path)
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ResultsError("%s: missing column %s (has %s)" % (path, ", ".join(missing), ", ".join(header)))
    if len(header) != len(COLUMNS):
        raise ResultsError("%s: the header holds %s, expected %s" % (path, ", ".join(header), ", ".join(COLUMNS)))

    figures = Figures()
    for line_number, fields in enumerate(lines[1:], start=2):
        line = "%s line %d" % (path, line_number)
        if len(fields) != len(COLUMNS):
            raise ResultsError("%s: %d fields, the header has %d" % (line, len(fields), len(COLUMNS)))
        entry = dict(zip(header, fields))
        row = rows.get(entry["row"])
        if row is None:
            raise ResultsError("%s: the configuration has no row '%s'" % (line, entry["row"]))
        if entry["unit"] != row.unit:
            raise ResultsError("%s: row %s is in '%s', the configuration says '%s'"
                               % (line, row.name, entry["unit"], row.unit))
        if entry["netlist"] not in NETLISTS:
            raise ResultsError("%s: netlist '%s' is none of %s" % (line, entry["netlist"], ", ".join(NETLISTS)))
        value = number(entry["value"], line)
        figures.rows.setdefault(row.name, []).append(place(row, entry["where"], value, line))
    if not figures.rows:
        raise ResultsError("%s holds no figure" % path)
    return figures


# Judgement

def worst(row, figures):
    return min(figures, key=lambda figure: row.margin(figure.value))


def missing_at(row, figures, corner):
    """Whether a corner of the row lacks a run, or samples, against the configuration."""
    found = figures.of(row, corner)
    bases = [base for base, owner in row.bases().items() if owner == corner]
    if {figure.base for figure in found} != set(bases):
        return True
    if not row.samples:
        return False
    if row.statistic != "worst":
        return any(figure.count != row.samples for figure in found)
    return any(len({figure.sample for figure in found if figure.base == base}) != row.samples for base in bases)


def state(row, figures, pending):
    if not figures.rows.get(row.name):
        words = "stretch, not run" if row.stretch else "not run"
        return words + ", open" if pending(row.name) else words

    def listed(corners):
        if len(corners) == len(row.corners) > 1:
            return "at every corner"
        return "at " + " and ".join(corners)

    outside = [corner for corner in row.corners
               if any(not row.within(figure.value) for figure in figures.of(row, corner))]
    absent = [corner for corner in row.corners if not figures.of(row, corner)]
    short = [corner for corner in row.corners if corner not in absent and missing_at(row, figures, corner)]
    parts = []
    if not row.limited:
        parts.append("reported")
    elif outside:
        failed = "missed" if row.stretch else "unmet"
        parts.append(failed if len(row.corners) == 1 else "%s %s" % (failed, listed(outside)))
    if absent:
        parts.append("not run " + listed(absent))
    if short:
        parts.append("incomplete " + listed(short))
    if not parts:
        parts.append("met")
    if row.stretch:
        parts.insert(0, "stretch")
    if pending(row.name) and (outside or absent or short):
        parts.append("open")
    return ", ".join(parts)


# Cells

def format_number(value, whole):
    if whole:
        return "%d" % value
    text = "%#.3g" % value
    if "e" in text:
        return "%.3g" % value
    return text.rstrip(".")


def with_unit(value, unit, whole):
    return format_number(value, whole) + (" " + unit if unit else "")


def limit_text(row):
    unit = " " + row.unit if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return "%.7g to %.7g%s" % (row.minimum, row.maximum, unit)
    if row.maximum == 0:
        return "0" + unit
    if row.maximum is not None:
        return "at most %.7g%s" % (row.maximum, unit)
    if row.minimum is not None:
        return "at least %.7g%s" % (row.minimum, unit)
    return "reported"


def span(values, unit, whole):
    values = sorted(values)
    if values[0] == values[-1]:
        return with_unit(values[0], unit, whole)
    return "%s to %s" % (with_unit(values[0], unit, whole), with_unit(values[-1], unit, whole))


def figure_text(row, found, whole):
    """What a cell says of the figures at one corner."""
    unit = row.unit
    values = [figure.value for figure in found]
    if row.samples and row.statistic != "worst":
        return "%s, %s of %d samples" % (span(values, unit, whole), row.statistic, found[0].count)
    if row.samples:
        count = len({(figure.base, figure.sample) for figure in found})
        if not row.limited:
            return "%s, %d samples" % (span(values, unit, whole), count)
        chosen = worst(row, found)
        over = len({(figure.base, figure.sample) for figure in found if not row.within(figure.value)})
        if over:
            return "worst %s, %d of %d over" % (with_unit(chosen.value, unit, whole), over, count)
        return "worst %s, %d samples" % (with_unit(chosen.value, unit, whole), count)
    if not row.limited:
        return span(values, unit, whole)
    chosen = worst(row, found)
    text = with_unit(chosen.value, unit, whole)
    if len({figure.base for figure in found}) > 1:
        text += " at " + " ".join(chosen.base.split()[1:])
    return text


def cell(row, corner, figures, schematic):
    if corner not in row.corners:
        return ""

    # Counts such as bit errors print as integers, and so does every row whose figures all are.
    every = figures.rows.get(row.name, []) + (schematic.rows.get(row.name, []) if schematic else [])
    whole = all(figure.value == int(figure.value) and abs(figure.value) < 1e6 for figure in every)

    found = figures.of(row, corner)
    text = figure_text(row, found, whole) if found else "not run"
    if schematic is not None:
        other = schematic.of(row, corner)
        if other:
            text += " (%s)" % figure_text(row, other, whole)
    return text


def title(row):
    return (row.about or row.name) + (" (stretch)" if row.stretch else "")


def table(rows, corners, figures, schematic, pending):
    lines = []
    for row in rows:
        cells = [cell(row, corner, figures, schematic) for corner in corners]
        lines.append((row, limit_text(row), cells, state(row, figures, pending)))
    return lines


# Writers

def rst_table(caption, header, lines):
    widths = ["30", "10"] + ["14"] * (len(header) - 3) + ["12"]
    out = [".. list-table:: %s" % caption, "   :header-rows: 1", "   :widths: " + " ".join(widths), ""]
    for values in [header] + lines:
        for position, value in enumerate(values):
            mark = "   * -" if position == 0 else "     -"
            out.append(mark + " " + value if value else mark)
    return out + [""]


def md_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for values in lines:
        out.append("| " + " | ".join(value.replace("|", "\\|") for value in values) + " |")
    return out + [""]


def groups(lines):
    parts = [("Rows of the specification", [line for line in lines if line[0].specification]),
             ("Rows of the project's own", [line for line in lines if not line[0].specification])]
    return [(caption, chosen) for caption, chosen in parts if chosen]


def write_rst(path, banner, source, corners, lines):
    header = ["Row", "Limit", *corners, "State"]
    out = [".. " + banner, "", source, ""]
    for caption, chosen in groups(lines):
        cells = [["``%s``: %s" % (row.name, title(row)), limit, *values, status]
                 for row, limit, values, status in chosen]
        out += rst_table(caption, header, cells)
    Path(path).write_text("\n".join(out))


def write_markdown(path, banner, source, corners, lines):
    header = ["Row", "Limit", *corners, "State"]
    out = ["<!-- %s -->" % banner, "", source, ""]
    for caption, chosen in groups(lines):
        cells = [["`%s`: %s" % (row.name, title(row)), limit, *values, status]
                 for row, limit, values, status in chosen]
        out += ["%s:" % caption, ""] + md_table(header, cells)
    Path(path).write_text("\n".join(out))


def banner(argv, args):
    text = "Generated by python3 -m yelenv.results %s from %s (%s)" % (shlex.join(argv), args.values, args.run)
    if args.schematic:
        text += ", with the schematic figures in parentheses from %s (%s)" % (args.schematic, args.schematic_run)
    return text + ". Do not edit."


def source(args):
    text = "The figures are from %s." % args.run
    if args.schematic:
        text += " The schematic figures, in parentheses, are from %s." % args.schematic_run
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m yelenv.results")
    parser.add_argument("values", help="spec/values.csv of a sign-off run on the extracted netlists")
    parser.add_argument("--run", required=True, help="label of that run, for the generated files")
    parser.add_argument("--schematic", help="spec/values.csv of a run with --schematic")
    parser.add_argument("--schematic-run", help="label of the schematic run")
    parser.add_argument("--config", default="signoff/yelenv.toml", help="configuration, from the project's root")
    parser.add_argument("--pending", help="list of open items, so that an unmet row says it is open")
    parser.add_argument("--rst", help="RST table to write")
    parser.add_argument("--markdown", help="Markdown table to write")
    args = parser.parse_args(argv)
    if not args.rst and not args.markdown:
        parser.error("give --rst, --markdown or both")
    if bool(args.schematic) != bool(args.schematic_run):
        parser.error("--schematic and --schematic-run go together")

    try:
        config_name, corners, rows = read_config(ROOT / args.config)
        figures = read_values(args.values, rows)
        schematic = read_values(args.schematic, rows) if args.schematic else None
        pending = read_pending(ROOT / args.pending, config_name) if args.pending else (lambda row: False)
    except ResultsError as error:
        print("yelenv.results: %s" % error, file=sys.stderr)
        return 1

    lines = table(rows, corners, figures, schematic, pending)
    text = banner(argv, args)
    if args.rst:
        write_rst(args.rst, text, source(args), corners, lines)
    if args.markdown:
        write_markdown(args.markdown, text, source(args), corners, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
