"""The pair's mismatch record: both codes of the DC and quadrature decks, a row a run, failures too."""

import argparse
import csv
import re
import sys
from pathlib import Path

DECKS = {
    "iq_match": ("code_i", "code_q", "difference", "sum"),
    "iq_quad": ("code_i", "code_i_min", "code_i_max", "code_q", "code_q_min", "code_q_max", "sum_spread"),
}
COLUMNS = ["bench", "seed", "code_i", "code_q", "difference", "sum", "code_i_min", "code_i_max", "code_q_min",
           "code_q_max", "sum_spread", "status", "run"]


class RecordError(RuntimeError):
    """The runs that the record needs are not all there."""


def run_logs(build, bench, samples):
    """(seed, run.log) of each run: the nominal one, or the samples when there are any."""
    folder = Path(build) / bench / "spec" / bench
    if samples:
        logs = sorted(folder.glob("tt_sample_*/run.log"), key=lambda log: int(log.parent.name.rsplit("_", 1)[1]))
        found = [(log.parent.name.rsplit("_", 1)[1], log) for log in logs]
    else:
        found = [("nominal", folder / "tt" / "run.log")] if (folder / "tt").is_dir() else []
    if len(found) != max(samples, 1):
        raise RecordError(f"{folder} holds {len(found)} runs at tt, not {max(samples, 1)}")
    return found


def read_run(log, figures):
    """The figures of one run, from its post script's post.log, and 'ok' or the reason it gave none."""
    post = log.parent / "post.log"
    if not post.is_file():
        return {}, "failed: no post.log" + " and no run.log" * (not log.is_file())
    text = post.read_text(errors="replace")
    values = {}
    for name in figures:
        found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
        if len(found) == 1:
            values[name] = int(found[0])
    if len(values) == len(figures):
        return values, "ok"
    errors = [line.strip() for line in text.splitlines() if line.startswith("error:")]
    reason = errors[-1] if errors else f"printed {len(values)} of {len(figures)} figures"
    return {}, "failed: " + reason


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="folder of the signoff sim runs, one subfolder a bench")
    parser.add_argument("out", help="folder for iq_mismatch.csv")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples a bench (0: the nominal run)")
    parser.add_argument("--run", required=True, help="what made the runs, written into each row")
    args = parser.parse_args(argv)

    rows = []
    try:
        for bench, figures in DECKS.items():
            for seed, log in run_logs(args.build, bench, args.samples):
                values, status = read_run(log, figures)
                rows.append({"bench": bench, "seed": seed, **values, "status": status, "run": args.run})
    except RecordError as error:
        sys.exit(f"error: {error}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "iq_mismatch.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)

    for bench in DECKS:
        done = [row for row in rows if row["bench"] == bench and row["status"] == "ok"]
        print(f"{bench}: {len(done)} of {sum(row['bench'] == bench for row in rows)} runs read")
        if bench == "iq_match" and done:
            differences = [row["difference"] for row in done]
            print(f"  I - Q from {min(differences)} to {max(differences)} codes")
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"  {row['bench']} seed {row['seed']}: {row['status']}")


if __name__ == "__main__":
    main()
