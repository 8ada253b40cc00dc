# Test input: a page with the pin map's markers

Text above the map.

<!-- pin_map: begin -->
An old map.
<!-- pin_map: end -->

Text below the map.
