"""Output code of the channel bench (channel.raw: time, valid, code0...code6 as voltages)."""

from twisq.measure import MeasureError, codes_at_valid, consecutive_frames, furthest_from
from twisq.post import corner_vdd, main, run_folder
from twisq.rawfile import read_raw

FRAME_S = 136 / 32e6
SETTLED_S = 6e-6
MIN_FRAMES = 4
MID_CODE = 65


def figures():
    plot = read_raw(run_folder() / "channel.raw")
    bits = [plot[f"code{bit}"] for bit in range(7)]
    times, codes = codes_at_valid(plot["time"], plot["valid"], bits, 0.5 * corner_vdd())

    # A 4.25 us frame moves a 1 MHz input by 90 degrees, so one frame can hide a miss.
    codes = codes[times >= SETTLED_S]
    times = times[times >= SETTLED_S]
    if codes.size < MIN_FRAMES:
        raise MeasureError(f"{codes.size} frames end after {SETTLED_S * 1e6:g} us, and {MIN_FRAMES} are needed")
    consecutive_frames(times, FRAME_S)

    return {"code": int(furthest_from(codes, MID_CODE)), "code_min": int(codes.min()), "code_max": int(codes.max())}


if __name__ == "__main__":
    main(figures)
