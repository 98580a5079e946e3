import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# SOURCES
# signoff's netlist column says "schematic" for every bench that holds kit cells as their SPICE, and
# "configured" or "layout" otherwise, so the column below says what was simulated in this tree.
EXTRACTED = "extracted stage1, stage2 and bias, sequencer as RTL or kit-cell SPICE"
SOURCES = {
    "model": "real-number model against the extracted stage1, stage2 and bias",
    "model_point": "shipped model parameter files against the extracted stage1, stage2 and bias",
    "seqtest": "RTL sequencer in Icarus",
    "seqflow": "routed sequencer timed by OpenROAD on its extracted parasitics",
    "macrowake": "extracted macro with the routed sequencer as transistors",
}


def figures(config):
    """Row name to the bench that prints its figure, from the configuration and what it includes."""
    benches = {}
    pending = [Path(config)]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            included = data["include"]
            pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            benches[row["name"]] = row["figure"].split(".")[0]
    return benches


def source(bench, netlist):
    if bench in SOURCES:
        return SOURCES[bench]
    if netlist == "layout":
        return "extracted layout of the configuration's block"
    return EXTRACTED


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("configs", nargs="+", type=Path)
    options = parser.parse_args()
    for config in options.configs:
        name = config.stem
        found = Path("build/signoff") / name / "spec" / "values.csv"
        if not found.is_file():
            sys.exit(f"values: no {found}; run `signoff run {config}` first")
        benches = figures(config)
        rows = list(csv.DictReader(found.open()))
        if not rows or "netlist" not in rows[0]:
            sys.exit(f"values: {found} has no netlist column")
        out = Path("doc") / ("values.csv" if name == "siklo" else f"values_{name}.csv")
        with out.open("w", newline="") as handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow([*rows[0].keys(), "source"])
            for row in rows:
                bench = benches.get(re.sub(r"/.*", "", row["row"]))
                if bench is None:
                    sys.exit(f"values: row {row['row']} of {found} is in no [[spec]] or [[goal]] of {config}")
                writer.writerow([*row.values(), source(bench, row["netlist"])])
        print(f"values: {out}")


if __name__ == "__main__":
    main()
