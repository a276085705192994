# Planted not-run tests (tests/test_kit.py)

Each file is a test module that the suite's own collection never picks up (no `test_` prefix); test_kit.py runs
pytest on one file at a time, under tests/conftest.py, and expects the session's exit status given here. Each
skip and xfail gives the reason `nokit`, the one the suite's old `needs_kit` mark gave: even that skip fails now.

| file | what it holds | session must |
|---|---|---|
| `passes.py` | two tests that pass | exit 0 (the control) |
| `skips.py` | one test that calls pytest.skip | fail, naming the test |
| `skipif.py` | one test marked skipif(True) | fail, naming the test |
| `xfails.py` | one test marked xfail that fails | fail, naming the test |
| `xpasses.py` | one test marked xfail that passes | fail, naming the test |
| `module_skip.py` | a module that skips itself at collection | fail, naming the module |
| `one_skip.py` | three tests that pass and one that skips | fail, naming the one that skipped |
