# Listed misses

The tests below fail and stay in the suite, marked as expected failures, so that `make test` reports them with `-rx` without failing CI. Each names a weakness that a later change must mend or keep listed.

| Test | Miss |
|---|---|
| tests/test_decimate.py::test_fifteen_wrong_clocks_are_seen | 15 wrong clocks after a release move the first decimated output by 0.25 LSB in the test, so the first valid sample reads 0 us (design review R2). |
| tests/test_lut.py::test_table_point_matches_direct_op (sg13_hv_nmos, 0.5 um finger, L 8 um, -20 C, VSB 0.4 V, VDS 0.25 V) | Between the VSB grid points 0.3 and 0.5 V, near the edge of saturation, gds interpolates 6.5 % below ngspice against a 5 % bound. The point sat between VDS grid points as well until the VDS grid was refined below 0.5 V, and the two interpolation errors had cancelled. |
| tests/test_stack.py::test_ota1, tests/test_extraction_compare.py::test_outp_capacitance_agrees_between_engines, tests/test_extraction_rc.py::test_stack_report_against_a_resistive_run_of_ota1 | The stack engine refuses a layout with TopMetal1 or MIM shapes, and since issue 22 each OTA carries a cap_cmim load on each output, so the stack engine extracts no OTA: the engines are no longer compared on ota1. |
