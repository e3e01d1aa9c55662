# timing repair after the tree, bounded by a count of iterations
# Unbounded, repair kept going for over a thousand iterations on endpoints it could not improve, and the time it
# took grew with the load on the machine.
repair_timing_helper -max_iterations $::env(LEYTRA_REPAIR_ITERATIONS)

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement failed after the repair: $message"
}
check_placement -verbose
