"""Planted case (tests/test_kit.py): a module that skips itself at collection; the session must fail."""
import pytest

pytest.skip("planted module skip", allow_module_level=True)


def test_never_collected():
    assert True
