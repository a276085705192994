"""Deliberate test bug (run by tests/test_kit.py, never collected by the suite).

A test that skips itself; the session must fail.
"""
import pytest


def test_planted_skip():
    pytest.skip("nokit")
