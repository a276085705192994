"""Planted control (run by tests/test_kit.py, never collected by the suite).

The control, two tests that pass; the session must exit 0.
"""


def test_first():
    assert 1 + 1 == 2


def test_second():
    assert "a" < "b"
