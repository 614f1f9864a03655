* ==============================================================================
* state.sp   No node voltages written (the settling run writes its own)
* ==============================================================================
