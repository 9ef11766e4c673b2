# Test

## Before and after extraction

<!-- before_after: end -->

## Open points
