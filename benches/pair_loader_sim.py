"""pair_loader_sim: characterises the core at typical, then runs the pair loader's cocotb testbench around the model in Icarus."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

from model.characterise import SimulationError, characterise, signoff_environment  # noqa: E402

SOURCES = ["rtl/fp_loader.sv", "rtl/fp_pair_loader.sv", "model/fp_model_text.sv", "model/fp_channel_model.sv",
           "benches/fp_pair_loader_bench.sv"]


def main():
    if os.environ.get("SIGNOFF_CORNER") not in (None, "tt"):
        print(f"error: the pair loader's bench characterises the core at typical, not {os.environ['SIGNOFF_CORNER']}",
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
    results = folder / "pair_loader_results.txt"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel="fp_pair_loader_bench",
                 build_dir=folder / "sim", timescale=("1ps", "1fs"), always=True)
    runner.test(test_module="pair_loader_tester", hdl_toplevel="fp_pair_loader_bench", test_dir=folder / "sim",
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
    sys.exit(main())
