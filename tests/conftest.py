"""Test setup for the post-processing scripts."""

import pathlib
import sys

# import the scripts as modules
POST = pathlib.Path(__file__).resolve().parent.parent / "bench" / "post"
sys.path.insert(0, str(POST))
