"""Deliberate test bug (run by tests/test_kit.py, never collected by the suite).

A module that skips itself at collection; the session must fail.
"""
import pytest

pytest.skip("nokit", allow_module_level=True)


def test_never_collected():
    assert True
