# Test

See <!-- begin results table, written by analysis/results.tcl --> for the table.
<!-- end results table -->
