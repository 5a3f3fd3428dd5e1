"""Output code of the channel bench (channel.raw: time, valid, code0...code6 as voltages)."""

import sys

from twisq.measure import MeasureError, codes_at_valid, consecutive_frames, furthest_from, steady_code
from twisq.post import corner_vdd, main, run_folder
from twisq.rawfile import read_raw

FRAME_S = 136 / 32e6
SETTLED_S = 6e-6
MIN_FRAMES = 4
DC_FRAMES = 2
MID_CODE = 65


def settled_codes(start=SETTLED_S, stop=None, least=MIN_FRAMES):
    """Codes of the consecutive frames of channel.raw that end after start (and before stop)."""
    plot = read_raw(run_folder() / "channel.raw")
    bits = [plot[f"code{bit}"] for bit in range(7)]
    times, codes = codes_at_valid(plot["time"], plot["valid"], bits, 0.5 * corner_vdd())

    inside = (times >= start) & (times <= (stop if stop is not None else times.max()))
    codes = codes[inside]
    times = times[inside]
    if codes.size < least:
        raise MeasureError(f"{codes.size} frames end after {start * 1e6:g} us, and {least} are needed")
    consecutive_frames(times, FRAME_S)
    return codes


def sine_figures():
    # A 4.25 us frame moves a 1 MHz input by 90 degrees, so one frame can hide a miss.
    codes = settled_codes()
    return {"code": int(furthest_from(codes, MID_CODE)), "code_min": int(codes.min()), "code_max": int(codes.max())}


def dc_figures():
    # A DC input reads the same code in every frame, so two frames are recorded, and a
    # difference between them is a failed run, never a figure.
    codes = settled_codes(least=DC_FRAMES)
    code = steady_code(codes)
    return {"code": code, "code_min": code, "code_max": code}


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--dc"]):
        sys.exit("usage: python3 -m twisq.post.channel [--dc]")
    main(dc_figures if sys.argv[1:] == ["--dc"] else sine_figures)
