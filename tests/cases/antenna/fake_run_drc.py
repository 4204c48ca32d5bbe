"""Stand-in for the kit's run_drc.py: copies a report database into the run folder and exits as told."""

import argparse
import os
import shutil
import subprocess
import sys

parser = argparse.ArgumentParser()
parser.add_argument("--path", required=True)
parser.add_argument("--topcell", required=True)
parser.add_argument("--run_dir", required=True)
parser.add_argument("--antenna_only", action="store_true")
parser.add_argument("--mp", type=int)
parser.add_argument("--density_thr", type=int)
arguments = parser.parse_args()

# a shell below us, as the kit's script runs klayout
seconds = os.environ.get("FAKE_SLEEP")
if seconds:
    subprocess.call(f"sleep {seconds}", shell=True)

report = os.environ.get("FAKE_REPORT")
if report:
    shutil.copy(report, os.path.join(arguments.run_dir, f"{arguments.topcell}_antenna.lyrdb"))
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
