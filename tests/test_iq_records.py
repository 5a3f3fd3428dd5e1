import csv

import pytest

from twisq import iq_records

MATCH = "code_i = {i}\ncode_q = {q}\ndifference = {d}\nsum = {s}\n"
QUAD = "code_i = 67\ncode_i_min = 64\ncode_i_max = 67\ncode_q = 64\ncode_q_min = 64\ncode_q_max = 66\nsum_spread = 4\n"


def write_run(build, bench, folder, post):
    run = build / bench / "spec" / bench / folder
    run.mkdir(parents=True)
    (run / "run.log").write_text("ngspice log\n")
    if post is not None:
        (run / "post.log").write_text(post)


def test_a_row_a_sample_with_its_failures(tmp_path):
    build = tmp_path / "build"
    write_run(build, "iq_match", "tt_sample_1", MATCH.format(i=76, q=73, d=3, s=149))
    write_run(build, "iq_match", "tt_sample_2", "error: MeasureError: the frames read [75, 76], not one code\n")
    write_run(build, "iq_quad", "tt", QUAD)
    write_run(build, "iq_quad", "tt_sample_1", QUAD)
    write_run(build, "iq_quad", "tt_sample_2", None)
    iq_records.main([str(build), str(tmp_path / "out"), "--samples", "2", "--run", "test"])

    rows = list(csv.DictReader(open(tmp_path / "out" / "iq_mismatch.csv")))
    assert [(row["bench"], row["seed"]) for row in rows] == [("iq_match", "1"), ("iq_match", "2"), ("iq_quad", "1"),
                                                             ("iq_quad", "2")]
    assert rows[0]["difference"] == "3" and rows[0]["status"] == "ok"
    assert rows[1]["status"].startswith("failed: error: MeasureError") and rows[1]["code_i"] == ""
    assert rows[2]["sum_spread"] == "4"
    assert rows[3]["status"] == "failed: no post.log"


def test_a_missing_sample_stops_the_record(tmp_path):
    build = tmp_path / "build"
    write_run(build, "iq_match", "tt_sample_1", MATCH.format(i=75, q=75, d=0, s=150))
    write_run(build, "iq_quad", "tt_sample_1", QUAD)
    with pytest.raises(SystemExit, match="holds 1 runs at tt, not 2"):
        iq_records.main([str(build), str(tmp_path / "out"), "--samples", "2", "--run", "test"])
    assert not (tmp_path / "out").exists()
