"""Where the generators write: into the project, or under OUTPUT_ROOT when make generated checks them."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def target(relative):
    path = Path(os.environ.get("OUTPUT_ROOT", ROOT)) / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    return path
