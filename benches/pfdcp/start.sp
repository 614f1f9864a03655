* ==============================================================================
* start.sp   No held start: the run begins from its operating point
* ==============================================================================
