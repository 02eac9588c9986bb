"""Markdown results table of the specification's rows, from the values that signoff run leaves."""

import argparse
import csv
import datetime
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/faintpad.toml", "signoff/core.toml"]
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}

# signoff names a command with no cell "configured", and a deck of drawn cells "layout" or "configured",
# so the benches whose netlists we know are named here, for each configuration or for both.
MACRO = "extracted macro"
BENCH_KINDS = {
    ("faintpad", "trim_1mm"): MACRO,
    ("faintpad", "trim_3mm"): MACRO,
    ("faintpad", "return_loss"): MACRO,
    ("core", "trim_1mm"): "extracted core and receiver",
    ("core", "trim_3mm"): "extracted core and receiver",
    ("core", "return_loss"): "extracted core and receiver",
    ("faintpad", "bank_cv"): MACRO,
    ("core", "bank_cv"): "extracted bank",
    "link": MACRO,
    "link_prbs7": MACRO,
    "rx_gain": "extracted receiver",
    "rx_bias": "extracted receiver",
    "rx_loop": "extracted receiver",
    "model": "model",
    "loader_sim": "RTL and model",
    "loader_reset": "RTL",
    "loader_flow": "routed netlist",
    "pair_loader_sim": "RTL and model",
    "pair_loader_reset": "RTL",
    "pair_loader_flow": "routed netlist",
    "pair_trim_1mm": "extracted pair",
    "pair_trim_3mm": "extracted pair",
    "pair_trim_unequal": "extracted pair",
    "pair_link": "extracted pair",
    "pair_link_prbs7": "extracted pair",
    "pair_link_skew": "extracted pair",
    "pair_link_unequal": "extracted pair",
    "pair_common_mode": "extracted pair",
}


def bench_kind(name, bench):
    return BENCH_KINDS.get((name, bench)) or BENCH_KINDS.get(bench)


# The locked loader rows carry no description
DESCRIPTIONS = {
    "loader_bench": "failures of the loader's self-checking testbench around the model",
    "loader_reset": "output bits unknown after reset in Icarus, other inputs unknown during reset",
    "loader_routed": "violations left by the detailed router in the OpenROAD flow",
    "loader_setup_slow": "worst setup slack, slow Liberty, 5 % derate",
    "loader_hold_slow": "worst hold slack, slow Liberty, 5 % derate",
    "loader_setup_fast": "worst setup slack, fast Liberty, 5 % derate",
    "loader_hold_fast": "worst hold slack, fast Liberty, 5 % derate",
}


class TableError(Exception):
    """A configuration or values file that is missing or garbled."""


def load_toml(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def configuration(path):
    """Name, typical corner and rows of a configuration, its included files' rows first."""
    own = load_toml(path)
    includes = own.get("include", [])
    parts = [load_toml(each) for each in ([includes] if isinstance(includes, str) else includes)] + [own]
    rows, corners = [], []
    for part in parts:
        rows += part.get("spec", [])
        corners += part.get("corner", [])
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise TableError(f"{path}: a [[spec]] row without name or figure")
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    return own.get("name", Path(path).stem), typical[0] if typical else "tt", rows


def read_values(path):
    """Values by row, each as (where, value, unit, netlist kind)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    if not lines or [cell.strip() for cell in lines[0]] != HEADER:
        raise TableError(f"{path}: the header is not {','.join(HEADER)}")
    values = {}
    for number, cells in enumerate(lines[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(cells)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = (cell.strip() for cell in cells)
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: '{value}' is not a number") from None
        if netlist not in NETLISTS or not row or not where:
            raise TableError(f"{path}:{number}: unreadable line")
        values.setdefault(row, []).append((where, number_value, unit, NETLISTS[netlist]))
    return values


def typical_value(values, corner):
    """The nominal sample at the typical corner, at each crossing that the row has there."""
    return [value for where, value, _, _ in values if where.split()[0] == corner and "sample" not in where.split()]


def number(value):
    return f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = ""
    return text + (" (stretch)" if row.get("stretch") else "")


def line(name, corner, row, values):
    found = values.get(row["name"], [])
    bench = row["figure"].split(".")[0]
    if found:
        numbers = [value for _, value, _, _ in found]
        typical = typical_value(found, corner)
        cells = [number(min(numbers)), ", ".join(number(value) for value in typical), number(max(numbers))]
        units = {unit for _, _, unit, _ in found}
        if len(units) > 1:
            raise TableError(f"row {row['name']} of {name} has values in several units")
        unit = units.pop() or row.get("unit", "")
        kinds = bench_kind(name, bench) or ", ".join(dict.fromkeys(kind for _, _, _, kind in found))
    else:
        cells = ["not measured", "", ""]
        unit = row.get("unit", "")
        kinds = bench_kind(name, bench) or ""
    about = row.get("about", DESCRIPTIONS.get(row["name"], row["name"])).replace("|", "\\|")
    return [row["name"], about, limit(row), *cells, unit, kinds, name]


def table(sections):
    """sections: (configuration name, typical corner, rows, values by row)."""
    head = ["Row", "Description", "Limit", "Minimum", "Typical", "Maximum", "Unit", "Netlist", "Configuration"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, corner, rows, values in sections:
        known = {row["name"] for row in rows}
        strays = sorted(set(values) - known)
        if strays:
            raise TableError(f"values of {name} name rows that its configuration lacks: {', '.join(strays)}")
        out += ["| " + " | ".join(line(name, corner, row, values)) + " |" for row in rows]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", help="configuration, relative to the project (default: both)")
    parser.add_argument("--runs", type=lambda text: (ROOT / text).resolve(), default=ROOT / "build" / "signoff",
                        help="folder holding NAME/spec/values.csv for each configuration")
    args = parser.parse_args(argv)
    try:
        sections, sources = [], []
        for path in args.config or CONFIGS:
            name, corner, rows = configuration(path)
            values_path = args.runs / name / "spec" / "values.csv"
            values = read_values(values_path)
            written = datetime.datetime.fromtimestamp(values_path.stat().st_mtime, datetime.timezone.utc)
            sections.append((name, corner, rows, values))
            shown = values_path.relative_to(ROOT) if values_path.is_relative_to(ROOT) else values_path
            sources.append(f"{shown} (written {written:%Y-%m-%d %H:%M} UTC)")
        body = table(sections)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"Generated by doc/results_table.py from {' and '.join(sources)}. Edit the script, not this file.\n")
    print(body, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
