# ==============================================================================
# conftest.py    Shared fixtures of the measurement tests
# ==============================================================================
import pytest


@pytest.fixture
def garble():
    """Spoils one number of a written data file, so that it no longer parses."""
    def spoil(path, line):
        lines = path.read_text().splitlines()
        lines[line] = lines[line].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    return spoil
