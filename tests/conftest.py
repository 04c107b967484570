# ============================================================================
# conftest.py  test paths
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def pytest_configure(config):
    config.addinivalue_line("markers", "long: a test that repeats a bench's own run; make test-long runs it, CI does not")
