"""Deliberate test bug (run by tests/test_kit.py, never collected by the suite).

Three tests pass and one skips; the session must fail.
"""
import pytest


def test_pass_a():
    assert True


def test_pass_b():
    assert True


def test_planted_skip_among_passes():
    pytest.skip("nokit")


def test_pass_c():
    assert True
