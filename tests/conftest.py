"""Put bench/post on sys.path so the tests import the post-processing scripts as modules."""

import pathlib
import sys

POST = pathlib.Path(__file__).resolve().parent.parent / "bench" / "post"
sys.path.insert(0, str(POST))
