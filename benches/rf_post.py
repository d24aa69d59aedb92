#!/usr/bin/env python3
"""Post-processing of the rf bench: prints its figures as 'name = number'."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from dryad_step.rf_post import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(os.environ))
