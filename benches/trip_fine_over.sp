trip search, fine range, overshoot
.include lib/stim_trip_fine_over.sp
.include lib/chip.sp
.end
