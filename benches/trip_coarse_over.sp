trip search, coarse range, overshoot
.include lib/stim_trip_coarse_over.sp
.include lib/chip.sp
.end
