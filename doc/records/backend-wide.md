# Crosstalk through the shared ramp on the wide range

`make backend-wide` runs the backend bench with `xtalk_range=0`: Q at 30 mV near mid-scale, and I
1.92 mV below Q, at Q's level, at zero and at 104 mV (full scale), one frame each on the wide
range, with the slopes taken on the narrow range after it. The figures below are from that
target's command (`signoff sim signoff/twisq.toml backend --corner CORNER --at xtalk_range=0`)
run at each corner on commit 0c3a655, the three corners side by side. Every block is on its
schematic and there is no mismatch.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| xtalk_edge_ns, spread of Q's edge | <= 15.6 | 0.08 | under 0.01 | 0.06 |
| channel_edge_spread_ns, the drift | | 0.01 | under 0.01 | 0.01 |
| Q's edge after the release, ns | | 1656.0 | 1256.5 | 2183.7 |
| I ahead of Q, below Q / at Q's level, clocks | 2 to 5 / within 1 | 3.31 / 0.21 | 2.49 / 0.36 | 4.39 / 0.07 |
| ramp_match_wide_pct | +-1 | 0.0014 | 0.0010 | 0.0005 |
| ramp_match_narrow_pct | +-1 | -0.0002 | 0.0003 | -0.0031 |
| range_ratio | 3.84 to 4.16 | 4.020 | 4.020 | 4.015 |
| run time, user seconds | | 894 | 825 | 723 |

Every row is met at every corner, and no case missed its window. The deck reads each edge to
0.01 ns (.meas keeps seven digits), so "under 0.01" is a printed 0.
