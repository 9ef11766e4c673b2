# Test

<!-- begin results table, written by analysis/results.tcl -->
old table without an end
