import numpy
import pytest

from measure import pair_link

VTERM = 1.0
STEP = 0.5e-12
BIT = 400e-12
START = 2e-9
BITS = [1, 0] * 12
JUDGED = 16
STEP_BIT = 12
BACK_BIT = 18


def waves(delay=50e-12, gain=2.0, swing=0.1, common=0.0, glitch=None, weak=None):
    """Two pads in antiphase, a common-mode step up in the middle of bit 12 and back in bit 18, and an output that follows the pads."""
    time = numpy.arange(0, START + (len(BITS) + 5) * BIT, STEP)
    index = numpy.floor((time - START) / BIT).astype(int)
    inside = (index >= 0) & (index < len(BITS))
    level = numpy.where(inside, 2 * numpy.array(BITS + [0])[numpy.clip(index, 0, len(BITS))] - 1.0, -1.0)
    kernel = numpy.exp(-numpy.arange(-200, 201) ** 2 / (2 * 60.0 ** 2))
    smooth = numpy.convolve(numpy.pad(level, 200, mode="edge"), kernel / kernel.sum(), mode="valid")
    step_at = [START + (bit + 0.5) * BIT for bit in (STEP_BIT, BACK_BIT)]
    shift = VTERM + common * (numpy.clip((time - step_at[0]) / 250e-12, 0, 1)
                              - numpy.clip((time - step_at[1]) / 250e-12, 0, 1))
    pad_p = shift + swing / 2 * smooth
    pad_n = shift - swing / 2 * smooth
    differential = gain * swing * numpy.interp(time - delay, time, smooth)
    out_bits = numpy.floor((time - START - delay) / BIT).astype(int)
    if weak:
        differential[out_bits == weak[0]] *= weak[1]
    if glitch is not None:
        middle = (time > START + delay + (glitch + 0.4) * BIT) & (time < START + delay + (glitch + 0.6) * BIT)
        differential[middle] *= -1
    return time, pad_p, pad_n, 0.9 + differential / 2, 0.9 - differential / 2, step_at


def write(path, time, pad_p, pad_n, outp, outn, step_at, committed="5 5"):
    rows = numpy.column_stack([time, pad_p, pad_n, outp, outn, numpy.full_like(time, -1.5e-3)])
    numpy.savetxt(path / "pair_link_wave.txt", rows, header=" time v(pad_p) v(pad_n) v(outp) v(outn) i(vddmacro)",
                  comments="")
    (path / "pair_link_pattern.txt").write_text(
        f"bit_time = {BIT}\nstart = {START}\njudged = {JUDGED}\nbits = {' '.join(str(bit) for bit in BITS)}\n"
        f"common_step_at = {step_at[0]} {step_at[1]}\ncodes_loaded = 5 5\ncodes_committed = {committed}\n")


def run(path, capsys, *extra):
    status = pair_link.main(["--file", str(path / "pair_link_wave.txt"), "--pattern",
                             str(path / "pair_link_pattern.txt"), "--vdd", "1.2", "--ibias", "1e-4", *extra])
    out = capsys.readouterr().out
    return status, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_antiphase_pads_read_their_swing(tmp_path, capsys):
    write(tmp_path, *waves())
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert figures["worst_bit_mv"] == pytest.approx(200, rel=0.02)
    assert figures["differential_pp_mv"] == pytest.approx(200, rel=0.02)
    assert figures["pad_p_pp_mv"] == pytest.approx(100, rel=0.02)
    assert figures["pad_n_pp_mv"] == pytest.approx(100, rel=0.02)
    assert figures["flips"] == 0


def test_weak_bit_sets_the_worst(tmp_path, capsys):
    write(tmp_path, *waves(weak=(14, 0.5)))
    _, figures = run(tmp_path, capsys)
    assert figures["worst_bit_mv"] == pytest.approx(100, rel=0.05)
    assert figures["flips"] == 0


def test_common_mode_step_is_measured_and_does_not_count_as_swing(tmp_path, capsys):
    write(tmp_path, *waves(common=0.1))
    status, figures = run(tmp_path, capsys, "--common-mode-mv", "100")
    assert status == 0
    assert figures["common_step_mv"] == pytest.approx(100, rel=0.01)
    assert figures["pad_p_pp_mv"] == pytest.approx(100, rel=0.02)


def test_common_mode_step_of_the_wrong_size_fails(tmp_path, capsys):
    write(tmp_path, *waves(common=0.08))
    status, _ = run(tmp_path, capsys, "--common-mode-mv", "100")
    assert status == 1


def test_glitch_in_the_middle_of_a_bit_is_a_flip(tmp_path, capsys):
    for bit in (STEP_BIT, BACK_BIT):
        write(tmp_path, *waves(common=0.1, glitch=bit))
        status, figures = run(tmp_path, capsys, "--common-mode-mv", "100")
        assert status == 0
        assert figures["flips"] == 1
        assert figures["worst_bit_mv"] == pytest.approx(200, rel=0.02)


def test_unjudged_glitch_is_no_flip(tmp_path, capsys):
    write(tmp_path, *waves(glitch=3))
    _, figures = run(tmp_path, capsys)
    assert figures["flips"] == 0


def test_wrong_pad_swing_fails(tmp_path, capsys):
    write(tmp_path, *waves(swing=0.09))
    status, _ = run(tmp_path, capsys)
    assert status == 1


def test_codes_not_committed_fail(tmp_path, capsys):
    write(tmp_path, *waves(), committed="4 4")
    status, _ = run(tmp_path, capsys)
    assert status == 1
    write(tmp_path, *waves(), committed="")
    status, _ = run(tmp_path, capsys)
    assert status == 1
