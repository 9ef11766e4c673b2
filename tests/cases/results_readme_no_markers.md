# Test

The design in a sentence.

## Set-up

No markers here.
