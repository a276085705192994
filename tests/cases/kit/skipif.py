"""Deliberate test bug (run by tests/test_kit.py, never collected by the suite).

A test marked skipif(True); the session must fail.
"""
import pytest


@pytest.mark.skipif(True, reason="nokit")
def test_planted_skipif():
    assert True
