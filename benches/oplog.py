"""Refuse a run in which an operating point fell back to ngspice's transient operating point.

Run as the post of a bench. When gmin and source stepping both fail, ngspice takes the end of a
transient as the operating point and carries on, and that point need not be a DC solution. The
trim curve once read a false 82 mV step from such a point, so the run is voided instead.
"""

import os
import pathlib
import sys

FALLBACK = "Transient op started"


def fallbacks(text):
    return sum(FALLBACK in line for line in text.splitlines())


def main(environ=None):
    environ = os.environ if environ is None else environ
    log = pathlib.Path(environ["SIGNOFF_DIR"]) / "run.log"
    if not log.is_file():
        print(f"oplog: {log} is missing", file=sys.stderr)
        return 1
    count = fallbacks(log.read_text(errors="replace"))
    print(f"op_fallbacks = {count}")
    if count:
        print(f"oplog: {count} operating point(s) came from ngspice's transient fallback", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
