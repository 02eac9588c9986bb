import pathlib

import pytest

from measure import devices

CASES = pathlib.Path(__file__).parent / "cases"
LISTING = str(CASES / "rx_listing.txt")


def names(capsys, *arguments):
    assert devices.main([LISTING, *arguments]) == 0
    return capsys.readouterr().out.split()


def test_pair_by_its_gates(capsys):
    found = names(capsys, "--gate", "xrx.gatep", "--gate", "xrx.gaten", "--channel", "xrx.tail", "any")
    assert found == ["n.xrx.xm1.nsg13_lv_nmos", "n.xrx.xm2.nsg13_lv_nmos"]


def test_tail_with_drain_and_source_either_way(capsys):
    found = names(capsys, "--gate", "bias", "--channel", "xrx.tail", "0")
    assert found == [f"n.xrx.xmt{unit}.nsg13_lv_nmos" for unit in range(1, 6)] + ["n.xrx.x17.nsg13_lv_nmos"]


def test_reference_is_not_a_tail_unit(capsys):
    found = names(capsys, "--gate", "bias", "--channel", "xrx.ref", "0")
    assert found == ["n.xrx.xmref.nsg13_lv_nmos"]


def test_each_gate_must_drive_a_device(capsys):
    assert devices.main([LISTING, "--gate", "xrx.gatep", "--gate", "xrx.cm", "--channel", "xrx.tail", "any"]) == 1
    assert capsys.readouterr().out == ""
    assert devices.main([LISTING, "--gate", "bias", "--channel", "xnext.tail", "0"]) == 1


def test_missing_and_empty_listings_fail(tmp_path, capsys):
    assert devices.main([str(tmp_path / "none.txt"), "--gate", "bias", "--channel", "xrx.tail", "0"]) == 1
    (tmp_path / "empty.txt").write_text("  12 : vdd vdd 0 1.2\n  13 : n.xrx.xrp.nr1 vdd 0 outp xrx.xrp.dt xrx.xrp:res_rppd l=4e-6\n")
    assert devices.main([str(tmp_path / "empty.txt"), "--gate", "bias", "--channel", "xrx.tail", "0"]) == 1
    assert capsys.readouterr().out == ""


def test_arguments_are_required():
    with pytest.raises(SystemExit):
        devices.main([LISTING, "--channel", "xrx.tail", "0"])
