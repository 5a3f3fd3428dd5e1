"""Square-law error of the sqlaw bench's DC sweep (sqlaw.raw: scale = differential input in V, vod in V)."""

from twisq.measure import square_law_fit
from twisq.post import main, run_folder
from twisq.rawfile import read_raw

# Full scale is the output at +100 mV differential DC on the wide range.
V_FULL_SCALE = 0.1


def figures():
    plot = read_raw(run_folder() / "sqlaw.raw")
    v, vod = plot[plot.scale], plot["vod"]
    _, residuals, full_scale = square_law_fit(v, vod, V_FULL_SCALE)
    error_pct = abs(residuals).max() / full_scale * 100
    return {"error_pct": f"{error_pct:.4f}", "fs_mv": f"{full_scale * 1e3:.4f}"}


if __name__ == "__main__":
    main(figures)
