# ----------------------------------------------------------------------------
# conftest.py  import path and shared fixtures
# ----------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


# ----------------------------------------------------------------------------
# Order under pytest-xdist
# ----------------------------------------------------------------------------
def pytest_collection_modifyitems(items):
    # Grouped tests share one long fixture and run on one worker, so they go
    # first and the other worker shares out the rest meanwhile.
    items.sort(key=lambda item: item.get_closest_marker("xdist_group") is None)
