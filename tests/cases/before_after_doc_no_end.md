# Test

## Before and after extraction

<!-- before_after: begin -->

## Open points
