"""Post script of the pair's link benches: the worst bit, flipped bits, the swing at each pad and the common-mode step."""

import argparse
import os
import sys

import numpy

from measure.link import judge_bits, pattern_fields, power, read_pattern
from measure.waves import MeasureError, exit_status, read

# Each pad carries half of the 200 mV differential swing
PAD_PP_MV = 100.0
TOLERANCE = 0.02
MEAN_BITS = 2


def read_extras(path):
    """Times of the common-mode step and of its return, and the codes loaded and committed, from the pattern file."""
    fields = pattern_fields(path)
    try:
        step_at = [float(time) for time in fields["common_step_at"]]
        loaded = [int(float(code)) for code in fields["codes_loaded"]]
        committed = [int(float(code)) for code in fields["codes_committed"]]
    except (KeyError, IndexError, ValueError):
        raise MeasureError(f"{path}: needs common_step_at, codes_loaded and codes_committed") from None
    if len(loaded) != 2 or len(committed) != 2 or len(step_at) != 2 or not step_at[0] < step_at[1]:
        raise MeasureError(f"{path}: needs two step times in order and two codes each for loaded and committed")
    return step_at, loaded, committed


def flips(time, differential, figures, windows, bits, judged):
    """Judged bits that read wrong: a figure that is not positive, or a wrong sign in the middle half of the bit.

    A common-mode step can push the output across zero for a moment and leave the bit's peak right,
    so the middle half of each window, where a sampler would decide, is checked as well.
    """
    count = 0
    for figure, (start, end), bit in zip(figures, windows, bits[len(bits) - judged:]):
        sent = 2 * bit - 1
        quarter = (end - start) / 4
        middle = (time >= start + quarter) & (time <= end - quarter)
        if figure <= 0 or not numpy.any(middle) or numpy.min(sent * differential[middle]) <= 0:
            count += 1
    return count


def common_step(time, common, step_at, bit_time, window):
    """Change of the pads' mean from the bit pair before the step to the bit pair before its return."""
    if step_at[0] - MEAN_BITS * bit_time < window[0] or step_at[1] > window[1]:
        raise MeasureError("the common-mode step lies outside the judged bits")
    before = (time >= step_at[0] - MEAN_BITS * bit_time) & (time <= step_at[0])
    after = (time >= step_at[1] - MEAN_BITS * bit_time) & (time <= step_at[1])
    if numpy.count_nonzero(before) < 2 or numpy.count_nonzero(after) < 2:
        raise MeasureError("the common-mode step lies outside the judged bits")
    return float(numpy.mean(common[after]) - numpy.mean(common[before]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--file", default=os.path.join(folder, "pair_link_wave.txt"))
    parser.add_argument("--pattern", default=os.path.join(folder, "pair_link_pattern.txt"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--ibias", type=float, default=os.environ.get("SIGNOFF_IBIAS"))
    parser.add_argument("--common-mode-mv", type=float, default=0.0, help="the common-mode step the deck sets at the pads")
    args = parser.parse_args(argv)
    if None in (args.vdd, args.ibias):
        parser.error("--vdd and --ibias (or SIGNOFF_VDD and SIGNOFF_IBIAS) are needed")

    def measure():
        bit_time, start, judged, bits = read_pattern(args.pattern)
        step_at, loaded, committed = read_extras(args.pattern)
        if committed != loaded:
            raise MeasureError(f"the loader committed codes {committed}, not the loaded {loaded}")
        time, pad_p, pad_n, outp, outn, current = read(args.file, "time", "v(pad_p)", "v(pad_n)", "v(outp)",
                                                       "v(outn)", "i(vddmacro)")
        if time[0] > start:
            raise MeasureError("the waveforms begin after the pattern")

        # Judged on the differential pad voltage, which crosses zero at each edge
        differential_pad = pad_p - pad_n
        figures, windows, swing, delay, window = judge_bits(time, differential_pad, outp, outn, 0.0, bits,
                                                            judged, bit_time)
        span = (time >= window[0]) & (time <= window[1])
        common = (pad_p + pad_n) / 2
        if args.common_mode_mv > 0:
            span &= time <= step_at[0]
            step = common_step(time, common, step_at, bit_time, window)
        swings = [numpy.max(pad[span]) - numpy.min(pad[span]) for pad in (pad_p, pad_n)]

        print(f"worst_bit_mv = {min(figures) * 1e3:.2f}")
        print(f"flips = {flips(time, outp - outn, figures, windows, bits, judged)}")
        print(f"differential_pp_mv = {swing * 1e3:.2f}")
        print(f"pad_p_pp_mv = {swings[0] * 1e3:.2f}")
        print(f"pad_n_pp_mv = {swings[1] * 1e3:.2f}")
        print(f"delay_ps = {min(delay, time[-1] - time[0]) * 1e12:.1f}")
        print(f"power_mw = {power(time, current, args.vdd, args.ibias, window) * 1e3:.4f}")
        if args.common_mode_mv > 0:
            print(f"common_step_mv = {step * 1e3:.2f}")
        for name, value in (("pad_p", swings[0]), ("pad_n", swings[1])):
            if abs(value * 1e3 - PAD_PP_MV) > TOLERANCE * PAD_PP_MV:
                raise MeasureError(f"{name} swings {value * 1e3:.1f} mV, not {PAD_PP_MV:g} mV within 2%")
        if args.common_mode_mv > 0 and abs(step * 1e3 - args.common_mode_mv) > TOLERANCE * args.common_mode_mv:
            raise MeasureError(f"the common-mode step is {step * 1e3:.1f} mV, not {args.common_mode_mv:g} mV within 2%")

    return exit_status(measure)


if __name__ == "__main__":
    sys.exit(main())
