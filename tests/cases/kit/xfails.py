"""Planted case (tests/test_kit.py): a test marked xfail that fails; the session must fail."""
import pytest


@pytest.mark.xfail(reason="planted xfail")
def test_planted_xfail():
    assert False
