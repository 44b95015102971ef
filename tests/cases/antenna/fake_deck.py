# stand-in for the kit's run_drc.py: copies ANTENNA_REPORT to where the deck
# writes its report and exits with ANTENNA_STATUS, or with ANTENNA_HANG set
# starts a child like the deck's klayout, writes its pid there and sleeps

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--path", required=True)
parser.add_argument("--run_dir", required=True)
parser.add_argument("--topcell", required=True)
parser.add_argument("--antenna_only", action="store_true", required=True)
parser.add_argument("--density_thr")
args = parser.parse_args()

hang = os.environ.get("ANTENNA_HANG")
if hang:
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(600)"])
    Path(hang).write_text(str(child.pid))
    time.sleep(600)
    sys.exit(0)

report = os.environ.get("ANTENNA_REPORT")
if report:
    name = f"{Path(args.path).stem}_{args.topcell}_antenna.lyrdb"
    shutil.copy(report, Path(args.run_dir) / name)

sys.exit(int(os.environ.get("ANTENNA_STATUS", "0")))
