trip train, coarse range, overshoot
.include lib/stim_trip_coarse_over.sp
.include lib/chip.sp
.include lib/events.sp
.end
