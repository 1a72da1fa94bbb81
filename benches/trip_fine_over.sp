trip train, fine range, overshoot
.include lib/stim_trip_fine_over.sp
.include lib/chip.sp
.include lib/events.sp
.end
