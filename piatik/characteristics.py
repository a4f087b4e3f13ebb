# ----------------------------------------------------------------------------
# characteristics.py   Datasheet table of rows from a run's figures
# ----------------------------------------------------------------------------

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# what each bench simulates
MACRO = "schematic, core, ring and modulator extracted"
NETLIST = {
    "convert":      MACRO,
    "linearity":    MACRO,
    "supply":       MACRO,
    "packets":      MACRO,
    "ripple":       MACRO,
    "power":        MACRO,
    "packet_path":  "schematic, ring and modulator extracted",
    "ring":         "schematic bias, ring extracted",
    "switch":       "modulator extracted",
    "core_startup": "core extracted",
    "powerup":      "core extracted",
    "leakage":      "core extracted",
    "model":        "model",
    "trim":         "core extracted",
    "frames":       "schematic bias, ring and modulator extracted, packetizer as event-driven cells",
    "logic":        "RTL and mapped cells",
    "flow":         "routed cells",
}


def rows(configuration):
    """Every row of the configuration and its included limits, in order."""
    found = []
    path = Path(configuration)
    while path:
        data = tomllib.loads(path.read_text())
        found = data.get("spec", []) + found
        path = Path(data["include"]) if "include" in data else None
    return found


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def netlist(row):
    return NETLIST.get(row["figure"].split(".")[0], "schematic")


def cell(values):
    if not values:
        return ""
    low, high = f"{min(values):.4g}", f"{max(values):.4g}"
    return low if low == high else f"{low} to {high}"


def table(configuration, spec):
    figures = {}
    with open(Path(spec) / "values.csv") as source:
        for record in csv.DictReader(source):
            corner = record["where"].split()[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))

    lines = ["| Row | Limit | Unit | tt | ss | ff | Netlist |",
             "|---|---|---|---|---|---|---|"]
    for row in rows(configuration):
        measured = figures.get(row["name"], {})
        columns = [cell(measured.get(corner, [])) for corner in CORNERS]
        if not any(columns):
            columns = ["not measured", "", ""]
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(columns) + f" | {netlist(row)} |")
    return "\n".join(lines)


BEGIN = "<!-- characteristics: generated, do not edit by hand -->"
END = "<!-- end of characteristics -->"


def insert(document, text):
    """The document with text between its two markers."""
    content = Path(document).read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise ValueError(f"{document} needs exactly one pair of characteristics markers")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    Path(document).write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


if __name__ == "__main__":
    if len(sys.argv) == 3:
        print(table(sys.argv[1], sys.argv[2]))
    elif len(sys.argv) == 5 and sys.argv[3] == "--into":
        insert(sys.argv[4], table(sys.argv[1], sys.argv[2]))
    else:
        sys.exit("usage: python3 -m piatik.characteristics CONFIGURATION SPEC [--into DOCUMENT]")
