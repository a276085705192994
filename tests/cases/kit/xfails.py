"""Deliberate test bug (run by tests/test_kit.py, never collected by the suite).

A test marked xfail that fails; the session must fail.
"""
import pytest


@pytest.mark.xfail(reason="nokit")
def test_planted_xfail():
    assert False
