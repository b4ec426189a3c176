"""Fixtures shared by the tests"""

import pytest


# Print progress past pytest's capture
@pytest.fixture
def say(capsys):
    """Return a function that prints one line of progress as a test runs"""

    def report(message):
        with capsys.disabled():
            print(f"\n  {message}", end="", flush=True)

    return report
