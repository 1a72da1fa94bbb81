trip train, fine range, undershoot
.include lib/stim_trip_fine_under.sp
.include lib/chip.sp
.include lib/events.sp
.end
