import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

from measure.reflect import step_file
from measure.waves import read

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ICARUS = ROOT / "build" / "model" / "fp_model_bench.vvp"
VERILATOR = ROOT / "build" / "model" / "verilator" / "Vfp_model_bench"
SIMULATORS = ("icarus", "verilator")
VTERM = 1.0
STEP = 0.5e-12
WINDOW_STEPS = 10600


def command(simulator):
    if simulator == "icarus":
        if not shutil.which("vvp"):
            pytest.fail("vvp is not on PATH")
        if not ICARUS.exists():
            pytest.fail(f"{ICARUS} is missing; make model builds it")
        return ["vvp", "-n", str(ICARUS)]
    if not VERILATOR.exists():
        pytest.fail(f"{VERILATOR} is missing; make model builds it")
    return [str(VERILATOR)]


def run_model(simulator, params, cases, out, *extra, create=True):
    if create:
        out.mkdir(parents=True, exist_ok=True)
    arguments = [f"+params={params}", f"+cases={cases}", f"+out={out}", *extra]
    return subprocess.run(command(simulator) + arguments, capture_output=True, text=True, timeout=600)


def run_cases(simulator, name, out):
    done = run_model(simulator, CASES / f"model_{name}_params.txt", CASES / f"model_{name}_cases.txt", out)
    count = len([line for line in (CASES / f"model_{name}_cases.txt").read_text().splitlines() if line.strip()])
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"cases = {count}" in done.stdout
    return out


def parameter_table(path):
    """r_term, the volts and every code's r_series and C table, from a parameter file that the model reads too."""
    lines = dict((line.split()[0], line.split()[1:]) for line in path.read_text().splitlines()
                 if line.split() and line.split()[0] != "code")
    volts = [float(value) for value in lines["volts"]]
    codes = [line.split()[2:] for line in path.read_text().splitlines() if line.startswith("code ")]
    return float(lines["r_term"][0]), volts, [(float(row[0]), [float(value) for value in row[1:]]) for row in codes]


def charge_expression(volts, capacitance):
    """ngspice expression of the charge of a C that is linear between table points and flat beyond them."""
    charge = [0.0]
    for j in range(1, len(volts)):
        charge.append(charge[-1] + 0.5 * (capacitance[j - 1] + capacitance[j]) * (volts[j] - volts[j - 1]))
    expression = f"{charge[-1]:.15g}+{capacitance[-1]:.15g}*(v-{volts[-1]:.15g})"
    for j in reversed(range(len(volts) - 1)):
        slope = (capacitance[j + 1] - capacitance[j]) / (volts[j + 1] - volts[j])
        piece = (f"{charge[j]:.15g}+{capacitance[j]:.15g}*(v-{volts[j]:.15g})"
                 f"+{0.5 * slope:.15g}*(v-{volts[j]:.15g})*(v-{volts[j]:.15g})")
        expression = f"v<{volts[j + 1]:.15g} ? {piece} : ({expression})"
    return f"v<{volts[0]:.15g} ? {capacitance[0]:.15g}*(v-{volts[0]:.15g}) : ({expression})"


def ngspice_run(folder, deck, values):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    for name, value in values.items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck)
        assert count == 1, name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True, timeout=300)
    return step_file(folder / "step.txt", VTERM)


@pytest.fixture(scope="module")
def model_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("model")
    runs = {(simulator, "linear"): run_cases(simulator, "linear", base / simulator / "linear") for simulator in SIMULATORS}
    for name in ("resistor", "cv"):
        runs[("verilator", name)] = run_cases("verilator", name, base / "verilator" / name)
    return runs


@pytest.fixture(scope="module")
def ngspice_peaks(tmp_path_factory):
    base = tmp_path_factory.mktemp("ngspice")
    peaks = {}
    for name in ("linear", "cv"):
        r_term, volts, codes = parameter_table(CASES / f"model_{name}_params.txt")
        deck = (CASES / f"model_{name}.sp").read_text()
        for code in (0, 6):
            r_series, capacitance = codes[code]
            if name == "linear":
                assert len(set(capacitance)) == 1
                values = {"rterm": r_term, "rshunt": r_series, "cshunt": capacitance[0]}
                peaks[(name, code)] = ngspice_run(base / f"{name}{code}", deck, values)
            else:
                line = f".func shunt_charge(v) = {{{charge_expression(volts, capacitance)}}}"
                changed, count = re.subn(r"^\.func shunt_charge\(v\) = .*$", lambda _: line, deck, flags=re.MULTILINE)
                assert count == 1
                peaks[(name, code)] = ngspice_run(base / f"{name}{code}", changed, {"rterm": r_term, "rshunt": r_series})
    return peaks


def peak(runs, simulator, name, case):
    return step_file(runs[(simulator, name)] / f"{case}.txt", VTERM)


# Known answers

def test_75_ohm_reads_20_percent(model_runs):
    reflected, dynamic = peak(model_runs, "verilator", "resistor", "resistor")
    assert reflected == pytest.approx(20.0, abs=0.1)
    assert dynamic < 0.5


def test_75_ohm_dc_levels(model_runs):
    time, source, line_in, line_far = read(model_runs[("verilator", "resistor")] / "resistor.txt",
                                           "time", "v(src)", "v(in)", "v(far)")
    assert source[0] == pytest.approx(0.8, abs=1e-12)
    assert source[-1] == pytest.approx(1.2, abs=1e-12)
    assert line_in[0] == pytest.approx(0.88, abs=1e-9)
    assert line_far[0] == pytest.approx(0.88, abs=1e-9)
    assert line_in[-1] == pytest.approx(1.12, abs=1e-6)
    assert line_far[-1] == pytest.approx(1.12, abs=1e-6)


def test_rows_every_picosecond(model_runs):
    path = model_runs[("verilator", "resistor")] / "resistor.txt"
    assert path.read_text().splitlines()[0] == "time v(src) v(in) v(far)"
    time, = read(path, "time")
    assert len(time) == WINDOW_STEPS // 2 + 1
    assert numpy.allclose(numpy.diff(time), 2 * STEP, rtol=1e-9)
    assert time[-1] == pytest.approx(WINDOW_STEPS * STEP, rel=1e-12)


def test_decimation_keeps_the_last_step(tmp_path):
    done = run_model("verilator", CASES / "model_resistor_params.txt", CASES / "model_resistor_cases.txt",
                     tmp_path, "+decimate=3")
    assert done.returncode == 0, done.stdout + done.stderr
    time, = read(tmp_path / "resistor.txt", "time")
    assert len(time) == WINDOW_STEPS // 3 + 2
    assert time[-2] == pytest.approx((WINDOW_STEPS - 1) * STEP, rel=1e-12)
    assert time[-1] == pytest.approx(WINDOW_STEPS * STEP, rel=1e-12)


@pytest.mark.parametrize("decimate", ["0", "two", "-1"])
def test_bad_decimation_fails(tmp_path, decimate):
    done = run_model("verilator", CASES / "model_resistor_params.txt", CASES / "model_resistor_cases.txt",
                     tmp_path, f"+decimate={decimate}")
    assert done.returncode != 0


# Against ngspice

@pytest.mark.parametrize("code", [0, 6])
def test_linear_shunt_matches_ngspice(model_runs, ngspice_peaks, code):
    reflected, dynamic = peak(model_runs, "verilator", "linear", f"code{code}_3mm")
    reference, reference_dynamic = ngspice_peaks[("linear", code)]
    assert reflected == pytest.approx(reference, abs=0.02)
    assert dynamic == pytest.approx(reference_dynamic, abs=0.02)


@pytest.mark.parametrize("code", [0, 6])
def test_voltage_dependent_shunt_matches_ngspice(model_runs, ngspice_peaks, code):
    reflected, dynamic = peak(model_runs, "verilator", "cv", f"code{code}_3mm")
    reference, reference_dynamic = ngspice_peaks[("cv", code)]
    assert reflected == pytest.approx(reference, abs=0.02)
    assert dynamic == pytest.approx(reference_dynamic, abs=0.02)


def test_voltage_dependent_shunt_moves_the_peak(model_runs):
    # Each table ends at the linear file's value, so over the swing the C(v) shunt is smaller
    small_linear, _ = peak(model_runs, "verilator", "linear", "code0_3mm")
    small_table, _ = peak(model_runs, "verilator", "cv", "code0_3mm")
    assert small_table - small_linear > 0.1
    _, large_linear = peak(model_runs, "verilator", "linear", "code6_3mm")
    _, large_table = peak(model_runs, "verilator", "cv", "code6_3mm")
    assert large_linear - large_table > 0.3


def test_source_and_line_from_the_parameter_file(tmp_path):
    # A 30 ohm source on a 60 ohm, 0.7 ns line: every value differs from the reflection deck's own
    values = {"r_source": "30", "z_line": "60", "line_delay": "7e-10", "ramp": "3e-10", "swing": "0.3"}
    lines = []
    for line in (CASES / "model_linear_params.txt").read_text().splitlines():
        key = line.split()[0]
        lines.append(f"{key} {values[key]}" if key in values else line)
    (tmp_path / "params.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "cases.txt").write_text("mismatched 6 3e-9 1.178\n")
    done = run_model("verilator", tmp_path / "params.txt", tmp_path / "cases.txt", tmp_path / "out")
    assert done.returncode == 0, done.stdout + done.stderr

    r_term, _, codes = parameter_table(CASES / "model_linear_params.txt")
    r_series, capacitance = codes[6]
    deck = (CASES / "model_linear.sp").read_text()
    for old, new in (("{vterm-0.2}", "{vterm-0.15}"), ("{vterm+0.2}", "{vterm+0.15}"), ("{t_launch+250p}", "{t_launch+300p}"),
                     ("Rsrc src in 50", "Rsrc src in 30"), ("Z0=50 TD=1n", "Z0=60 TD=0.7n")):
        assert old in deck
        deck = deck.replace(old, new)
    ngspice_run(tmp_path / "ngspice", deck, {"rterm": r_term, "rshunt": r_series, "cshunt": capacitance[0]})

    time, line_in = read(tmp_path / "out" / "mismatched.txt", "time", "v(in)")
    reference_time, reference_in = read(tmp_path / "ngspice" / "step.txt", "time", "v(in)")
    assert numpy.max(numpy.abs(line_in - numpy.interp(time, reference_time, reference_in))) < 1e-3
    # DC before the step: 0.85 V behind 30 ohm into the bond and termination (a 50 ohm source gives 0.922 V)
    current = (0.85 - VTERM) / (30 + 1.178 + r_term)
    assert line_in[0] == pytest.approx(0.85 - 30 * current, abs=1e-9)


# Icarus against Verilator

@pytest.mark.parametrize("case", ["code0_3mm", "code6_3mm"])
def test_simulators_agree(model_runs, case):
    icarus = peak(model_runs, "icarus", "linear", case)
    verilator = peak(model_runs, "verilator", "linear", case)
    assert icarus[0] == pytest.approx(verilator[0], abs=1e-6)
    assert icarus[1] == pytest.approx(verilator[1], abs=1e-6)


# Inputs that must stop the run

def garble(text, how):
    lines = text.splitlines()
    codes = [index for index, line in enumerate(lines) if line.startswith("code ")]
    if how == "missing_code_line":
        del lines[codes[-1]]
    elif how == "word_for_number":
        lines[codes[2]] = lines[codes[2]].replace("6.000000e-13", "six", 1)
    elif how == "codes_out_of_order":
        lines[codes[3]], lines[codes[4]] = lines[codes[4]], lines[codes[3]]
    elif how == "short_code_line":
        lines[codes[5]] = lines[codes[5]].rsplit(" ", 1)[0]
    elif how == "missing_vterm":
        lines = [line for line in lines if not line.startswith("vterm")]
    elif how == "half_a_number":
        lines[codes[1]] = lines[codes[1]].replace("4.500000e-13", "4.5e-", 1)
    elif how == "missing_line_delay":
        lines = [line for line in lines if not line.startswith("line_delay")]
    elif how == "line_delay_off_the_step":
        lines = [("line_delay 1.0002e-09" if line.startswith("line_delay") else line) for line in lines]
    elif how == "source_given_twice":
        lines.insert(0, "r_source 75")
    return "\n".join(lines) + "\n"


GARBLED = ["missing_code_line", "word_for_number", "codes_out_of_order", "short_code_line", "missing_vterm",
           "half_a_number", "missing_line_delay", "line_delay_off_the_step", "source_given_twice"]


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("how", GARBLED)
def test_garbled_parameters_fail(tmp_path, simulator, how):
    text = (CASES / "model_linear_params.txt").read_text()
    changed = garble(text, how)
    assert changed != text
    (tmp_path / "params.txt").write_text(changed)
    done = run_model(simulator, tmp_path / "params.txt", CASES / "model_linear_cases.txt", tmp_path / "out")
    assert done.returncode != 0
    assert "cases =" not in done.stdout
    assert not list((tmp_path / "out").iterdir())


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("line", ["bad 9 3e-9 1.178", "bad 2 3nH 1.178", "bad 2 3e-9", "bad/name 2 3e-9 1.178"])
def test_garbled_case_line_fails(tmp_path, simulator, line):
    (tmp_path / "cases.txt").write_text(line + "\n")
    done = run_model(simulator, CASES / "model_linear_params.txt", tmp_path / "cases.txt", tmp_path / "out")
    assert done.returncode != 0
    assert "cases =" not in done.stdout


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_missing_inputs_fail(tmp_path, simulator):
    missing = run_model(simulator, tmp_path / "none.txt", CASES / "model_linear_cases.txt", tmp_path / "out")
    assert missing.returncode != 0
    unwritable = run_model(simulator, CASES / "model_linear_params.txt", CASES / "model_linear_cases.txt",
                           tmp_path / "no" / "such" / "folder", create=False)
    assert unwritable.returncode != 0
    assert "cases =" not in unwritable.stdout
