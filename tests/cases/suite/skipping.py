"""Skips for the suite's own hooks"""

import pytest


def test_skips_inside():
    pytest.skip("no such tool")


@pytest.mark.skipif(True, reason="marked to skip")
def test_marked():
    pass


def test_passes():
    pass
