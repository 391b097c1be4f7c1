"""A stand-in for `signoff sim`: writes each bench's log at each corner from tests/cases/bootstrap_char/logs.py.

BOOTSTRAP_STAND_IN_EXIT sets its exit code, and BOOTSTRAP_STAND_IN_SKIP names a bench whose logs it
leaves out.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3]))

from tests.cases.bootstrap_char import logs  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("verb", choices=["sim"])
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", required=True)
    parser.add_argument("-j", type=int, default=1)
    parser.add_argument("--out", required=True)
    parser.add_argument("--schematic", action="store_true")
    options = parser.parse_args(argv)
    found = logs.logs()
    for bench in options.benches:
        if bench == os.environ.get("BOOTSTRAP_STAND_IN_SKIP"):
            continue
        for corner in options.corner.split(","):
            folder = pathlib.Path(options.out) / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text(found[(bench, corner)])
    return int(os.environ.get("BOOTSTRAP_STAND_IN_EXIT", "0"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
