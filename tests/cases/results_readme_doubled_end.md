# Test

<!-- begin results table, written by analysis/results.tcl -->
old table
<!-- end results table -->
old table
<!-- end results table -->
