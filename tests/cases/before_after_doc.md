# Test

The design in a sentence.

## Before and after extraction

<!-- before_after: begin -->
<!-- before_after: end -->

## Open points

Text after the table.
