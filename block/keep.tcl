# ---------------------------------------------------------------------------
# keep.tcl  instances that the resizer must not remove
# ---------------------------------------------------------------------------

# The HOLD buffer drives a test output only, so it stays even while its
# load is light enough for the resizer to take it out. A dont_touch
# instance is passed over by the grid's global_connect, so its supplies are
# joined here first. The patterns match whole instance names: a pattern
# widened to match more would also take cells that the grid already joined.
foreach net {VDD VSS} {
  add_global_connection -net $net -inst_pattern {^u_buf_hold$} -pin_pattern "^${net}\$" \
    [expr {$net eq "VSS" ? "-ground" : "-power"}]
}
global_connect
set_dont_touch [get_cells u_buf_hold]
