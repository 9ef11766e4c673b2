# Test

The table follows <!-- before_after: begin --> here.
<!-- before_after: end -->
