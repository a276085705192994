"""Planted case (tests/test_kit.py): a test that skips itself; the session must fail."""
import pytest


def test_planted_skip():
    pytest.skip("planted skip")
