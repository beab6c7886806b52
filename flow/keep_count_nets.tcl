# The count's path into the sampling register is timed against the skew
# limit by the reader, not by the flow, so the repair must not buffer it.
# The mark is kept in the database for every later step.
set_dont_touch [get_nets {count_a[0] count_a[1] count_b[0] count_b[1]}]
