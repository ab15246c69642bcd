linearity_mc: 256-code DC sweep of wl_ladder and wl_buffer with mismatch, fast mode
*==============================================================================
* linearity_mc.spice  the linearity sweep, one mismatch sample a run
*==============================================================================

.include benches/linearity.spice

.end
