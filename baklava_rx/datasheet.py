"""Results table of the datasheet and the README, from the values that signoff run leaves in spec/."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table, written by python3 -m baklava_rx.datasheet from the values of signoff run; not edited by hand -->"
END = "<!-- end of results table -->"

# configuration, the run that makes its values, and where its figures come from
CONFIGURATIONS = [
    ("baklava_rx", "signoff run signoff/baklava_rx.toml"),
    ("tia", "signoff run signoff/tia.toml"),
    ("threshold", "signoff run signoff/threshold.toml"),
    ("ambient", "signoff run signoff/ambient.toml"),
    ("supply", "signoff run signoff/supply.toml"),
    ("trim_switching", "signoff run signoff/trim_switching.toml"),
]
SOURCES = {
    ("baklava_rx", "model"): "model, parameters from block simulations with the tia extracted",
    ("baklava_rx", "logic"): "RTL in Icarus",
    ("baklava_rx", "flow"): "routed logic, OpenSTA at the Liberty corners",
    ("baklava_rx", None): "tia extracted, other blocks schematic",
    ("tia", None): "extracted layout of the tia alone",
    ("threshold", None): "tia extracted, other blocks schematic, code 32 held by the bench",
    ("ambient", None): "tia extracted, other blocks schematic, co-simulated logic",
    ("supply", "supply_rejection"): "tia extracted, other blocks schematic, ac at the vdd pin",
    ("supply", "supply"): "tia extracted, other blocks schematic, vdd through 1 nH and 0.5 ohm, code 32 held by the bench",
    ("supply", None): "tia extracted, other blocks schematic, vdd through 1 nH and 0.5 ohm",
    ("trim_switching", "dump_buffer"): "tia extracted, other blocks schematic, ac",
    ("trim_switching", None): "tia extracted, other blocks schematic",
}


# command benches that no analog corner bears on
ONE_RUN = {"logic", "flow"}


class DatasheetError(Exception):
    pass


def read_rows(limits_path):
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = limits.get("spec")
    if not rows:
        raise DatasheetError(f"{limits_path}: no [[spec]] rows")
    return rows


def read_values(values_path):
    if not Path(values_path).is_file():
        raise DatasheetError(f"{values_path}: missing, run signoff run first")
    values = {}
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{values_path}: unreadable record {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def number(value):
    return "0" if abs(value) < 1e-9 else f"{value:.3g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:g} {unit}"
    elif "max" in row:
        text = f"at most {row['max']:g} {unit}"
    else:
        text = "printed only"
    if row.get("stretch") and ("min" in row or "max" in row):
        text += " (stretch)"
    return text.strip()


def margin(row, value):
    """Distance to the nearest bound, negative when outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst_text(row, measured):
    if "min" not in row and "max" not in row:
        least = min(measured, key=lambda item: item[1])
        greatest = max(measured, key=lambda item: item[1])
        if least == greatest:
            return f"{number(least[1])} ({least[0]})"
        return f"{number(least[1])} ({least[0]}) to {number(greatest[1])} ({greatest[0]})"
    where, value = min(measured, key=lambda item: margin(row, item[1]))
    return f"{number(value)} ({where})"


def typical_text(measured):
    typical = [value for where, value in measured if where.split()[0] == "tt" and "sample" not in where]
    return number(typical[0]) if len(typical) == 1 else ""


def table(configurations, root=Path(".")):
    lines = []
    for name, run in configurations:
        if lines:
            lines.append("")
        lines += [
            f"From `{run}`:",
            "",
            "| Row | Limit | Typical (tt) | Worst (where) | Unit | Source |",
            "|---|---|---|---|---|---|",
        ]
        rows = read_rows(root / f"signoff/{name}.limits.toml")
        values = read_values(root / f"build/signoff/{name}/spec/values.csv")
        for row in rows:
            bench = row["figure"].split(".")[0]
            source = SOURCES.get((name, bench), SOURCES[(name, None)])
            measured = values.get(row["name"])
            about = row.get("about", row["name"].replace("_", " "))
            if measured and bench in ONE_RUN:
                typical, worst = "", f"{number(measured[0][1])} (one run)"
            elif measured:
                typical, worst = typical_text(measured), worst_text(row, measured)
            else:
                typical, worst = "", "not measured"
            lines.append(
                f"| {row['name']}: {about} | {limit_text(row)} | {typical} | {worst} | {row.get('unit', '')} "
                f"| {source} |"
            )
    return "\n".join(lines) + "\n"


def replace_between_markers(path, text):
    content = Path(path).read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise DatasheetError(f"{path}: needs exactly one pair of results table markers")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    Path(path).write_text(f"{head}{BEGIN}\n{text}{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("documents", nargs="*", default=["README.md", "doc/datasheet.md"])
    args = parser.parse_args(argv)
    try:
        text = table(CONFIGURATIONS)
        for document in args.documents:
            replace_between_markers(document, text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
