"""Runs outside CI: the corner crossings and the Monte Carlo record, each written to doc/."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = Path("signoff/siklo.toml")
LIMITS = Path("signoff/siklo.limits.toml")
CROSSED = Path("build/crossings/siklo_crossings.toml")
NETLIST = ("The netlist is the sign-off configuration's: the drawn stage1 as its extraction, stage2 and bias as "
           "schematics, which is why signoff labels the figures schematic.")

# CROSSINGS
# Transistors against supply and temperature with their own passives, then passives against transistors.
CROSSINGS = [
    ("ss_cold_1v98", "ss", 1.98, -40, "high"),
    ("ss_hot_1v62", "ss", 1.62, 85, "high"),
    ("ff_cold_1v62", "ff", 1.62, -40, "low"),
    ("ff_hot_1v62", "ff", 1.62, 85, "low"),
    ("ss_low_passives", "ss", 1.62, -40, "low"),
    ("ff_high_passives", "ff", 1.98, 85, "high"),
]
CROSSING_BENCHES = ["burst", "trim", "tone", "noise", "wakeup", "idle", "headroom", "loops",
                    "startup", "clampres"]

# MONTE CARLO
MONTE_CARLO = [
    (["offset", "--samples", "300", "--corner", "tt"], "offset, 300 samples at tt"),
    (["offset", "--samples", "300", "--corner", "slow"], "offset, 300 samples at slow"),
    (["offset", "--samples", "300", "--corner", "fast"], "offset, 300 samples at fast"),
    (["tone", "--samples", "30", "--corner", "tt"], "tone, 30 samples at tt"),
]


def blocks(text):
    """Splits TOML text into its top part and its table blocks, each with its header line."""
    parts = re.split(r"(?m)^(?=\[)", text)
    return parts[0], parts[1:]


def crossing_config():
    """The sign-off configuration with the crossing corners in place of the locked ones."""
    _, limit_blocks = blocks(LIMITS.read_text())
    _, config_blocks = blocks(CONFIG.read_text())
    benches = set(re.findall(r'(?m)^name = "(\w+)"', "".join(b for b in config_blocks if b.startswith("[[bench]]"))))
    lines = ['name = "siklo_crossings"', 'kind = "models"', 'kit = "sky130"', ""]
    for block in limit_blocks:
        if block.startswith("[models]"):
            lines.append(block)
        elif block.startswith("[[spec]]"):
            figure = re.search(r'(?m)^figure = "(\w+)\.', block).group(1)
            if figure in benches and "corners = " not in block:
                lines.append(block)
    for name, process, vdd, temp, passives in CROSSINGS:
        lines.append(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                     f'res = "{passives}"\ncap = "{passives}"\n\n')
    for block in config_blocks:
        if not block.startswith("[[fault]]"):
            lines.append(block.replace("# PLANTED FAULTS\n", ""))
    CROSSED.parent.mkdir(parents=True, exist_ok=True)
    CROSSED.write_text("\n".join(lines))
    return CROSSED


def simulate(config, name, arguments):
    command = ["signoff", "sim", str(config), *arguments, "-j", "4"]
    result = subprocess.run(command, capture_output=True, text=True)
    table = Path("build/signoff") / f"{name}.sim.{arguments[0]}" / "spec" / "table.md"
    rows = table.read_text().strip() if table.exists() else "No table was written."
    return " ".join(command), result.returncode, result.stdout + result.stderr, rows


def record(title, intro, runs, out):
    text = [f"# {title}", "", intro, ""]
    for command, code, output, rows in runs:
        text += [f"## `{command}`", "", f"Exit status {code}.", "", "```", output.strip(), "```", "", rows, ""]
    out.write_text("\n".join(text))
    print(f"record: {out}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["crossings", "montecarlo"])
    options = parser.parse_args()
    if options.kind == "crossings":
        config = crossing_config()
        runs = [simulate(config, "siklo_crossings", [bench]) for bench in CROSSING_BENCHES]
        corners = ", ".join(f"{n} ({p}, {v} V, {t} C, passives {r})" for n, p, v, t, r in CROSSINGS)
        intro = (f"Each bench of the sign-off configuration was run once at the crossings {corners}, by "
                 f"`make crossings` (python3 benches/record.py crossings), which writes {CROSSED} from "
                 "signoff/siklo.toml and the limits with these corners in place of the locked ones. "
                 "Rows restricted to the typical corner are left out. A miss is printed as it came. "
                 + NETLIST)
        record("Corner crossings", intro, runs, Path("doc/crossings.md"))
    else:
        runs = [simulate(CONFIG, "siklo", arguments) for arguments, _ in MONTE_CARLO]
        intro = ("Mismatch runs with fixed seeds, by `make montecarlo` (python3 benches/record.py montecarlo): "
                 + "; ".join(about for _, about in MONTE_CARLO) + ". " + NETLIST)
        record("Monte Carlo", intro, runs, Path("doc/montecarlo.md"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
