## Monte Carlo summary

A summary for the datasheet tests.
