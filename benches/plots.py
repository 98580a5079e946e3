import argparse
import re
import shlex
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.settle import falling_edge, settle  # noqa: E402
from measure.thd import spectrum  # noqa: E402
from measure.waveform import MeasureError, read  # noqa: E402

BENCHES = ("trim", "tone", "wakeup", "noise")
CODES = range(8)
SIZE = (6.4, 4.0)  # inches at 100 dpi
DPI = 100
SPECTRUM_MHZ = 2.0
FLOOR_DBC = -200.0  # shown for bins that vanish to rounding


class PlotError(Exception):
    pass


# RUN FOLDERS

def bench_of(run):
    found = re.search(r"\.sim\.(\w+)$", run.name)
    if not found:
        raise PlotError(f"{run}: not a run folder of signoff sim (NAME.sim.BENCH)")
    return found.group(1)


def point_folders(run, bench, corner):
    folder = run / "spec" / bench
    found = sorted(path for path in folder.glob(f"{corner}*")
                   if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_")))
    if not found:
        raise PlotError(f"{folder}: no run at corner {corner}")
    return found


def needed(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path


def printed(path, name):
    """Last value printed as 'name = number' in a log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", needed(path).read_text(), re.M)
    if not values:
        raise PlotError(f"{path}: no {name} printed")
    try:
        return float(values[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} = {values[-1]} is not a number") from None


def netlist_label(run):
    extracted, schematic = [], []
    for file in sorted((run / "netlists").glob("*.spice")):
        name = file.name.removesuffix(".spice")
        if name.endswith(".schematic"):
            cell = name.removesuffix(".schematic")
            if not cell.startswith("sky130_"):
                schematic.append(cell)
        else:
            extracted.append(name)
    if not extracted and not schematic:
        raise PlotError(f"{run / 'netlists'}: no netlists")
    parts = []
    if extracted:
        parts.append("extracted " + " and ".join(extracted))
    if schematic:
        parts.append("schematic " + " and ".join(schematic))
    return ", ".join(parts)


def corner_label(deck):
    found = re.match(r"\* run at (.+)", needed(deck).read_text())
    if not found:
        raise PlotError(f"{deck}: no '* run at' line")
    return found.group(1).strip()


def pick_label(deck):
    """The trim pick point: later .temp and vdd lines override the corner's."""
    text = needed(deck).read_text()
    process = re.search(r"^\* (\S+)", text, re.M)
    temps = re.findall(r"^\.temp\s+(\S+)", text, re.M)
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if not (process and temps and supplies):
        raise PlotError(f"{deck}: no process, .temp or vdd line")
    return f"{process.group(1)}, {supplies[-1]} V, {temps[-1]} C"


def figure(title, run, corner):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(f"{title}\n{netlist_label(run)}; {corner}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"plots: wrote {path}")


# RESPONSE PER TRIM CODE

def response_trim(run, corner, out):
    point = next((folder for folder in point_folders(run, "trim", corner)
                  if (folder / "pick_code0.txt").is_file()), None)
    if point is None:
        raise PlotError(f"{run}: no pick run at corner {corner}")
    fig, axes = figure("SIKLO differential response per trim code", run, pick_label(point / "pick.sp"))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    passband = []
    for code, colour in zip(CODES, colours):
        frequency, magnitude = read(needed(point / f"pick_code{code}.txt")).real("mag_out")
        f3db = printed(point / "command.log", f"f3db_pick_code{code}_mhz")
        response = 20 * np.log10(magnitude)
        passband.append(response[0])
        axes.semilogx(frequency, response, color=colour, linewidth=1.2,
                      label=f"code {code}, {f3db:.3f} MHz")
    axes.axhline(max(passband) - 3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(1e4, 1e7)
    axes.set_ylim(max(passband) - 40, max(passband) + 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Vout/Iin| (dB Ohm)")
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    save(fig, out / "response_trim.png")


# TONE SPECTRUM

def post_arguments(point):
    """The arguments the bench gave measure.thd, so the plot takes the window the figure took."""
    words = shlex.split(needed(point / "post.log.cmd").read_text())
    if "-c" in words:
        words = shlex.split(words[words.index("-c") + 1])
    if "measure.thd" not in words:
        raise PlotError(f"{point / 'post.log.cmd'}: the post is not measure.thd")
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--column")
    parser.add_argument("--periods", type=int)
    parser.add_argument("--harmonics", type=int, default=10)
    parser.add_argument("--points", type=int, default=64)
    options, _ = parser.parse_known_args(words[words.index("measure.thd") + 1:])
    return options


def thd_spectrum(run, corner, out):
    point = point_folders(run, "tone", corner)[0]
    options = post_arguments(point)
    time, value = read(needed(point / "tone.txt")).real(options.column)
    frequency, amplitude, periods = spectrum(time, value, options.f0, options.start, options.periods,
                                             options.harmonics, options.points, path=point / "tone.txt")
    thd = printed(point / "post.log", "thd_dbc")
    fundamental = amplitude[periods]
    with np.errstate(divide="ignore"):
        level = np.maximum(20 * np.log10(amplitude / fundamental), FLOOR_DBC)

    # NUMERICAL FLOOR
    # Without mismatch the fully differential core makes no even harmonics, so the highest even
    # one shows how deep the transient resolves. The same spline and FFT on an ideal sine reach
    # only about -320 dBc, so this floor is the simulator's, not the measurement's.
    even = level[2 * periods::2 * periods][:options.harmonics // 2]
    floor = float(even.max())

    shown = (frequency > 0) & (frequency <= SPECTRUM_MHZ * 1e6 * (1 + 1e-9))
    harmonic = np.zeros(len(frequency), dtype=bool)
    harmonic[periods::periods] = True
    fig, axes = figure(f"SIKLO {options.f0 / 1e3:g} kHz tone, {2 * fundamental:.2f} Vppd: THD {thd:.1f} dBc",
                       run, corner_label(point / "run.sp"))
    megahertz = frequency / 1e6
    axes.axhspan(FLOOR_DBC, floor, color="tab:orange", alpha=0.15,
                 label=f"numerical floor of the transient (highest even harmonic, {floor:.0f} dBc)")
    for mask, colour, label in ((shown & ~harmonic, "silver", "other bins"),
                                (shown & harmonic, "tab:blue", "harmonics")):
        axes.vlines(megahertz[mask], FLOOR_DBC, level[mask], color=colour, linewidth=1.0)
        axes.plot(megahertz[mask], level[mask], "o", color=colour, markersize=3, label=label)
    axes.set_xlim(0, SPECTRUM_MHZ)
    axes.set_ylim(max(FLOOR_DBC, level[shown].min() - 10), 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc)")
    axes.legend(fontsize=7, loc="upper right")
    save(fig, out / "thd_spectrum.png")


# WAKE-UP

def wakeup(run, corner, out):
    point = point_folders(run, "wakeup", corner)[0]
    record = read(needed(point / "wakeup.txt"))
    time, value = record.real("vd")
    release_time, release = record.real("release")
    begin = falling_edge(release_time, release, path=record.path)
    settled = settle(time, value, begin, path=record.path)
    ready = printed(point / "run.log", "t_ready")
    enable = printed(point / "run.log", "t_en")
    final = settled["final_value"]
    band = 0.01 * abs(final)

    fig, axes = figure("SIKLO wake-up from clamp release, half-scale DC input", run,
                       corner_label(point / "run.sp"))
    micro = (time - begin) * 1e6
    axes.plot(micro, value, color="tab:blue", linewidth=1.2, label="Vout differential")
    axes.axhspan(final - band, final + band, color="tab:green", alpha=0.25, label="1% band")
    # The small step after EN comes as the op amps start in BIAS: the clamp is still closed, and
    # the half-scale DAC current then flows through it from the op amps' outputs.
    quiet = value[np.searchsorted(time, enable)]
    moved = np.flatnonzero((time > enable) & (time < begin) & (np.abs(value - quiet) > 1e-4))
    if moved.size:
        step = (time[moved[0]] - begin) * 1e6
        axes.annotate("op amps start", (step, 0.0), xytext=(step - 0.6, 0.05 * final),
                      fontsize=7, arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axes.axvline((enable - begin) * 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(0, color="black", linestyle="--", linewidth=0.8)
    axes.axvline((ready - begin) * 1e6, color="tab:red", linestyle="--", linewidth=0.8)
    axes.axvline(settled["settle_us"], color="tab:green", linestyle=":", linewidth=1.0)
    for x, side, text in (((enable - begin) * 1e6, -10, "EN"), (0, -10, "clamp release"),
                          ((ready - begin) * 1e6, 2, "READY"),
                          (settled["settle_us"], 2, f"within 1% at {settled['settle_us']:.2f} us")):
        axes.annotate(text, (x, 0.3), xycoords=axes.get_xaxis_transform(), xytext=(side, 0),
                      textcoords="offset points", rotation=90, fontsize=7,
                      horizontalalignment="left", verticalalignment="bottom")
    axes.set_xlim(micro[0], micro[-1])
    axes.set_xlabel("Time from clamp release (us)")
    axes.set_ylabel("Vout differential (V)")
    axes.legend(fontsize=7, loc="lower right")
    save(fig, out / "wakeup.png")


# NOISE DENSITY

def noise_density(run, corner, out):
    point = point_folders(run, "noise", corner)[0]
    frequency, density = read(needed(point / "noise_density.txt")).real("density_nv")
    code = int(printed(point / "run.log", "worst_code"))
    total = printed(point / "run.log", "vn_uvrms")
    fig, axes = figure(f"SIKLO output noise density, code {code}: {total:.1f} uVrms from 10 kHz to 1 MHz",
                       run, corner_label(point / "run.sp"))
    axes.semilogx(frequency, density, color="tab:blue", linewidth=1.2)
    axes.set_xlim(1e4, 1e7)
    axes.set_ylim(0, density.max() * 1.1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential output noise (nV/rtHz)")
    save(fig, out / "noise_density.png")


PLOTS = {"trim": response_trim, "tone": thd_spectrum, "wakeup": wakeup, "noise": noise_density}


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from signoff sim run folders.")
    parser.add_argument("runs", nargs="*", type=Path,
                        help="run folders NAME.sim.BENCH (default build/signoff/siklo.sim.BENCH)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args()

    runs = options.runs or [Path("build/signoff") / f"siklo.sim.{bench}" for bench in BENCHES]
    try:
        chosen = {}
        for run in runs:
            bench = bench_of(run)
            if bench not in PLOTS:
                raise PlotError(f"{run}: no curve is drawn from bench {bench}")
            if not run.is_dir():
                raise PlotError(f"{run}: no such run folder")
            chosen[bench] = run
        options.out.mkdir(parents=True, exist_ok=True)
        for bench, run in chosen.items():
            PLOTS[bench](run, options.corner, options.out)
    except (PlotError, MeasureError) as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main()
