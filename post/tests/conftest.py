# Shared fixtures of the post-processing tests

import os
import sys
from pathlib import Path

import pytest

POST = Path(__file__).resolve().parents[1]
if str(POST) not in sys.path:
    sys.path.insert(0, str(POST))


@pytest.fixture(scope="session")
def post_env():
    """The environment in which `python -m skold_post...` finds the package."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(POST), env.get("PYTHONPATH")]))
    return env
