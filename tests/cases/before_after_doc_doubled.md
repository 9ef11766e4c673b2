# Test

## Before and after extraction

<!-- before_after: begin -->
<!-- before_after: end -->

## Again

<!-- before_after: begin -->
