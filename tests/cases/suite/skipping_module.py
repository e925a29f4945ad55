"""A module that skips as a whole"""

import pytest

pytest.skip("module without its tool", allow_module_level=True)


def test_never_collected():
    pass
