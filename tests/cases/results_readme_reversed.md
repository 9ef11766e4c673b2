# Test

<!-- end results table -->
old table
<!-- begin results table, written by analysis/results.tcl -->
