"""Planted case (tests/test_kit.py): a test marked skipif(True); the session must fail."""
import pytest


@pytest.mark.skipif(True, reason="planted skipif")
def test_planted_skipif():
    assert True
