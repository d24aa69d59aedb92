#!/usr/bin/env python3
"""Post-processing of the package bench: prints its figures as 'name = number'."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from dryad_step.package import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main(os.environ))
