"""Output code of the channel bench (channel.raw: time, valid, code0...code6 as voltages)."""

import sys

from twisq.measure import MeasureError, codes_at_valid, consecutive_frames, furthest_from
from twisq.post import corner_vdd, main, run_folder
from twisq.rawfile import read_raw

FRAME_S = 136 / 32e6
SETTLED_S = 6e-6
MIN_FRAMES = 4
MID_CODE = 65


def settled_codes(start=SETTLED_S, stop=None):
    """Codes of the consecutive frames of channel.raw that end after start (and before stop)."""
    plot = read_raw(run_folder() / "channel.raw")
    bits = [plot[f"code{bit}"] for bit in range(7)]
    times, codes = codes_at_valid(plot["time"], plot["valid"], bits, 0.5 * corner_vdd())

    # A 4.25 us frame moves a 1 MHz input by 90 degrees, so one frame can hide a miss.
    inside = (times >= start) & (times <= (stop if stop is not None else times.max()))
    codes = codes[inside]
    times = times[inside]
    if codes.size < MIN_FRAMES:
        raise MeasureError(f"{codes.size} frames end after {start * 1e6:g} us, and {MIN_FRAMES} are needed")
    consecutive_frames(times, FRAME_S)
    return codes


def figures(target=MID_CODE):
    codes = settled_codes()
    return {"code": int(furthest_from(codes, target)), "code_min": int(codes.min()), "code_max": int(codes.max())}


if __name__ == "__main__":
    # the idle bench names 0 as its target, so its worst frame is its highest code
    if len(sys.argv) > 2:
        sys.exit("usage: python3 -m twisq.post.channel [TARGET_CODE]")
    target = int(sys.argv[1]) if len(sys.argv) == 2 else MID_CODE
    main(lambda: figures(target))
