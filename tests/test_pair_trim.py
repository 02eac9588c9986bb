import pathlib
import shutil
import subprocess

import pytest

from measure import pair_trim

CASES = pathlib.Path(__file__).parent / "cases"


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("pair")
    shutil.copy(CASES / "pair_reflect_resistors.sp", folder / "run.sp")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True, timeout=300)
    return folder


def test_each_pad_gets_its_own_code(run, capsys):
    assert pair_trim.main(["--dir", str(run), "--vterm", "1.0"]) == 0
    figures = printed(capsys)
    assert figures["code_p"] == 2
    assert figures["code_n"] == 6
    assert figures["reflect_p_pct"] == pytest.approx(500 / 105, abs=0.05)
    assert figures["reflect_n_pct"] == pytest.approx(200 / 102, abs=0.05)
    assert figures["reflect_pct"] == figures["reflect_p_pct"]


def test_return_loss_reads_the_chosen_pair(run, capsys):
    assert pair_trim.main(["--dir", str(run), "--vterm", "1.0", "--return-loss"]) == 0
    figures = printed(capsys)

    # Antiphase waves make the differential reflection the mean of the two pads' own
    assert figures["rl_db"] == pytest.approx(29.47, abs=0.05)


def test_missing_chosen_pair_fails(run, tmp_path):
    for path in run.glob("*.txt"):
        shutil.copy(path, tmp_path)
    (tmp_path / "gamma_p2_n6.txt").unlink()
    assert pair_trim.main(["--dir", str(tmp_path), "--vterm", "1.0"]) == 0
    assert pair_trim.main(["--dir", str(tmp_path), "--vterm", "1.0", "--return-loss"]) == 1


def test_missing_code_of_either_pad_fails(run, tmp_path):
    for side in ("p", "n"):
        for path in run.glob("*.txt"):
            shutil.copy(path, tmp_path)
        (tmp_path / f"step_{side}_code7.txt").unlink()
        assert pair_trim.main(["--dir", str(tmp_path), "--vterm", "1.0"]) == 1
