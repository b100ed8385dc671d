# ============================================================================
# report.py : figure lines and run folder access
# ============================================================================

import math
import os
import sys
from pathlib import Path


class MeasureError(RuntimeError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} does not exist")
    return path


def emit(name, value):
    # a figure that is not a finite number must never reach the judge
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def run(main, name):
    """Run a post script's main; a measurement error fails the run."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
