"""DC against sine of the same mean square, read from the one channel.raw of the channel_ms bench."""

from twisq.measure import mean_square_error_pct
from twisq.post import main
from twisq.post.channel import DC_FRAMES, SETTLED_S, settled_codes

# The deck switches from DC to the sine here, two frames after 6 us, and the sine's frames are read
# once the filter has settled. At ff_hot the first DC frame can still read a code below the next,
# so both DC frames are kept and the one furthest from the sine counts.
SWITCH_S = 14.7e-6


def figures():
    dc = settled_codes(SETTLED_S, SWITCH_S, least=DC_FRAMES)
    sine = settled_codes(SWITCH_S + SETTLED_S)
    return {
        "ms_err_pct": f"{mean_square_error_pct(dc, sine):.3f}",
        "code_dc_min": int(dc.min()),
        "code_dc_max": int(dc.max()),
        "code_sine_min": int(sine.min()),
        "code_sine_max": int(sine.max()),
    }


if __name__ == "__main__":
    main(figures)
