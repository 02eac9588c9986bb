"""Trim record on the model over the whole bond range, from the parameter files of model bench runs."""

import argparse
import math
import pathlib
import re
import sys

from measure.reflect import choose
from measure.waves import MeasureError
from model.bench import FREQUENCY, QUALITY, model_peaks, run_model
from model.characterise import CODES, SimulationError

# 0.8 to 3.6 nH in 0.05 nH steps, with the series resistance of a Q of 20 at 1.25 GHz
FINE_NH = [round(0.8 + 0.05 * step, 2) for step in range(57)]
OUTSIDE_NH = [0.4, 0.6, 0.7, 3.8, 4.0, 4.5, 5.0]
FIGURES = ("icarus_agree_pp", "verilator_agree_pp", "code_error_steps", "trim_worst_pct")
LIMITS = {"icarus_agree_pp": 1.5, "verilator_agree_pp": 1.5, "code_error_steps": 1, "trim_worst_pct": 15}


def bench_figures(run):
    """The figures that the model bench printed in its run folder."""
    text = (run / "command.log").read_text()
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{run}: the model bench printed no {name}")
        found[name] = float(match.group(1))
    return found


def fine_trim(run, vterm, grid=FINE_NH, tag="fine"):
    """Worst peak after trim and where, and each bond's code and peak, over a grid on this run's parameters."""
    cases = []
    for nh in grid:
        for code in range(CODES):
            inductance = nh * 1e-9
            cases.append((f"{tag}_{nh}nh_code{code}", code, inductance, 2 * math.pi * FREQUENCY * inductance / QUALITY))
    cases_file = run / f"cases_{tag}.txt"
    cases_file.write_text("".join(f"{name} {code} {inductance:.9g} {resistance:.9g}\n"
                                  for name, code, inductance, resistance in cases))
    out = run / f"verilator_{tag}"
    run_model("verilator", run / "ac" / "model_params.txt", cases_file, out, len(cases))
    worst = (-1.0, None, None)
    chosen = []
    for nh in grid:
        names = [f"{tag}_{nh}nh_code{code}" for code in range(CODES)]
        found = model_peaks(out, names, vterm)
        peaks = [found[name][0] for name in names]
        picked = choose(peaks, [found[name][1] for name in names])
        chosen.append((picked, peaks[picked]))
        if peaks[picked] > worst[0]:
            worst = (peaks[picked], nh, picked)
        for name in names:
            (out / f"{name}.txt").unlink()
    return worst, chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="NAME=FOLDER=VTERM: a model bench run folder and its vterm")
    args = parser.parse_args(argv)
    failed = False
    lines = ["| case | Icarus agree (pp) | Verilator agree (pp) | code error (steps) | trim worst, 1 to 3 mm (%) "
             "| trim worst, 0.8 to 3.6 nH (%) | at | codes chosen from 0.8 to 3.6 nH |",
             "|---|---|---|---|---|---|---|---|"]
    beyond = []
    for entry in args.runs:
        name, folder, vterm = entry.split("=")
        run = pathlib.Path(folder)
        try:
            figures = bench_figures(run)
            (worst, nh, code), chosen = fine_trim(run, float(vterm))
            _, outside = fine_trim(run, float(vterm), OUTSIDE_NH, "outside")
        except (MeasureError, SimulationError, OSError) as error:
            lines.append(f"| {name} | failed: {error} | | | | | | |")
            failed = True
            continue
        misses = [key for key, limit in LIMITS.items() if figures[key] > limit] + (["fine"] if worst > 15 else [])
        failed = failed or bool(misses)
        lines.append(f"| {name} | {figures['icarus_agree_pp']:.3f} | {figures['verilator_agree_pp']:.3f} "
                     f"| {figures['code_error_steps']:.0f} | {figures['trim_worst_pct']:.2f} | {worst:.2f} "
                     f"| {nh} nH, code {code} | {' '.join(str(each) for each, _ in chosen)} |")
        beyond.append(f"| {name} | " + " | ".join(f"{peak:.2f} % ({each:03b})" for each, peak in outside) + " |")
    print("\n".join(lines))
    print()
    print("Outside the bond range, the same procedure picks these codes and leaves these peaks:")
    print()
    print("| case | " + " | ".join(f"{nh} nH" for nh in OUTSIDE_NH) + " |")
    print("|---|" + "---|" * len(OUTSIDE_NH))
    print("\n".join(beyond))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
