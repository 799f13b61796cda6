import sys
from pathlib import Path

# The tests import libas from this checkout, whether or not it is installed.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def pytest_configure(config):
    config.addinivalue_line("markers", "six_corners: a comparison run at each of the six corners of the lwl round")
