"""Both codes of an I/Q pair bench (iq.raw: time, valid, code_i0...code_i6, code_q0...code_q6 as voltages)."""

import sys

import numpy as np

from twisq.measure import MeasureError, codes_at_valid, consecutive_frames, furthest_from, steady_code
from twisq.post import corner_vdd, main, run_folder
from twisq.post.channel import DC_FRAMES, FRAME_S, MID_CODE, MIN_FRAMES, SETTLED_S
from twisq.rawfile import read_raw


def settled_codes(least=MIN_FRAMES):
    """I's and Q's codes of the consecutive frames of iq.raw that end after 6 us, read at one VALID."""
    plot = read_raw(run_folder() / "iq.raw")
    threshold = 0.5 * corner_vdd()
    codes = {}
    for channel in ("i", "q"):
        bits = [plot[f"code_{channel}{bit}"] for bit in range(7)]
        times, codes[channel] = codes_at_valid(plot["time"], plot["valid"], bits, threshold)

    inside = times >= SETTLED_S
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"{np.count_nonzero(inside)} frames end after {SETTLED_S * 1e6:g} us, and {least} are needed")
    consecutive_frames(times[inside], FRAME_S)
    return codes["i"][inside], codes["q"][inside]


def quadrature_figures():
    # The sum is the envelope's power, and its spread over the frames is the ripple left in it.
    code_i, code_q = settled_codes()
    total = code_i + code_q
    return {
        "code_i": int(furthest_from(code_i, MID_CODE)),
        "code_i_min": int(code_i.min()),
        "code_i_max": int(code_i.max()),
        "code_q": int(furthest_from(code_q, MID_CODE)),
        "code_q_min": int(code_q.min()),
        "code_q_max": int(code_q.max()),
        "sum_spread": int(total.max() - total.min()),
    }


def dc_figures():
    # Both channels see the same DC input, so I - Q is the pair's mismatch. As in the channel's
    # DC benches, two frames that differ are a failed run.
    code_i, code_q = settled_codes(least=DC_FRAMES)
    i = steady_code(code_i)
    q = steady_code(code_q)
    return {"code_i": i, "code_q": q, "difference": i - q, "sum": i + q}


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--dc"]):
        sys.exit("usage: python3 -m twisq.post.iq [--dc]")
    main(dc_figures if sys.argv[1:] == ["--dc"] else quadrature_figures)
