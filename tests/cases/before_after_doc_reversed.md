# Test

## Before and after extraction

<!-- before_after: end -->
<!-- before_after: begin -->
