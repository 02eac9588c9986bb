"""loader_sim and pair_loader_sim: characterise the core at typical, then run a loader's cocotb testbench around the model in Icarus."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

from model.characterise import SimulationError, characterise, signoff_environment  # noqa: E402

MODEL = ["model/fp_model_text.sv", "model/fp_channel_model.sv"]

# design: RTL, testbench top, cocotb module, results file
BENCHES = {
    "fp_loader": (["rtl/fp_loader.sv"], "fp_loader_bench", "loader_tester", "loader_results.txt"),
    "fp_pair_loader": (["rtl/fp_loader.sv", "rtl/fp_pair_loader.sv"], "fp_pair_loader_bench", "pair_loader_tester",
                       "pair_loader_results.txt"),
}


def main(argv):
    design = argv[0] if argv else "fp_loader"
    if design not in BENCHES or len(argv) > 1:
        print(f"usage: loader_sim.py [{' | '.join(BENCHES)}]", file=sys.stderr)
        return 2
    rtl, top, tester, results_name = BENCHES[design]
    sources = rtl + MODEL + [f"benches/{top}.sv"]

    if os.environ.get("SIGNOFF_CORNER") not in (None, "tt"):
        print(f"error: the loader's bench characterises the core at typical, not {os.environ['SIGNOFF_CORNER']}",
              file=sys.stderr)
        return 1

    # Model parameters at typical
    try:
        folder, header, netlist, vdd, vterm = signoff_environment()
        characterise(folder / "ac", header, netlist, vdd, vterm)
    except (SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Testbench in Icarus
    waves = folder / "waves"
    waves.mkdir(exist_ok=True)
    results = folder / results_name
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / source for source in sources], hdl_toplevel=top,
                 build_dir=folder / "sim", timescale=("1ps", "1fs"), always=True)
    runner.test(test_module=tester, hdl_toplevel=top, test_dir=folder / "sim",
                plusargs=[f"+params={folder / 'ac' / 'model_params.txt'}", f"+waves={waves}"],
                extra_env={"LOADER_WAVES": str(waves), "LOADER_VTERM": repr(vterm),
                           "LOADER_RESULTS": str(results),
                           "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)])},
                results_xml=str(folder / "sim" / "results.xml"))

    if not results.exists():
        print("error: the testbench wrote no results", file=sys.stderr)
        return 1
    print(results.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
