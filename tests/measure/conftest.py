import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))


@pytest.fixture
def cases():
    return os.path.join(ROOT, "tests", "cases", "measure")
