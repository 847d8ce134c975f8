# Listed misses

The tests below fail and stay in the suite, marked as expected failures, so that `make test` reports them with `-rx` without failing CI. Each names a weakness that a later change must mend or keep listed.

| Test | Miss |
|---|---|
| tests/test_decimate.py::test_fifteen_wrong_clocks_are_seen | 15 wrong clocks after a release move the first decimated output by 0.25 LSB in the test, so the first valid sample reads 0 us (design review R2). |
