# Test

<!-- begin results table, written by analysis/results.tcl -->
old table
<!-- end results table -->

<!-- begin results table, written by analysis/results.tcl -->
second table
<!-- end results table -->
