"""Trim record on the model over the whole bond range, from the parameter files of model bench runs."""

import argparse
import pathlib
import re
import sys
import tomllib

from measure.waves import MeasureError
from model.bench import trim_on_model
from model.characterise import ROOT, SimulationError

# 0.8 to 3.6 nH in 0.05 nH steps, with the series resistance of a Q of 20 at 1.25 GHz
FINE_NH = [round(0.8 + 0.05 * step, 2) for step in range(57)]
OUTSIDE_NH = [0.4, 0.6, 0.7, 3.8, 4.0, 4.5, 5.0]
FIGURES = ("icarus_agree_pp", "verilator_agree_pp", "code_error_steps", "trim_worst_pct")


def model_limits():
    """The locked upper limits of the model bench's figures, by figure name."""
    with open(ROOT / "signoff" / "faintpad.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    limits = {row["figure"].split(".", 1)[1]: row["max"] for row in rows if row["figure"].startswith("model.")}
    if set(limits) != set(FIGURES):
        raise MeasureError(f"the locked limits hold model rows for {sorted(limits)}, not {sorted(FIGURES)}")
    return limits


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
    chosen = trim_on_model(run, run / "ac" / "model_params.txt", {f"{nh}nh": nh * 1e-9 for nh in grid}, tag, vterm)
    worst_nh, (worst_code, worst_peak) = max(zip(grid, chosen.values()), key=lambda item: item[1][1])
    return (worst_peak, worst_nh, worst_code), list(chosen.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="NAME=FOLDER=VTERM: a model bench run folder and its vterm")
    args = parser.parse_args(argv)
    limits = model_limits()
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
        misses = [key for key, limit in limits.items() if figures[key] > limit]
        misses += ["fine"] if worst > limits["trim_worst_pct"] else []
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
