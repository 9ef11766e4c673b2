# Test

The design in a sentence.

<!-- begin results table, written by analysis/results.tcl -->
old table
<!-- end results table -->

## Set-up

Text after the table.
