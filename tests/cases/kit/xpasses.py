"""Planted case (tests/test_kit.py): a test marked xfail that passes; the session must fail."""
import pytest


@pytest.mark.xfail(reason="planted xpass")
def test_planted_xpass():
    assert True
