trip search, fine range, undershoot
.include lib/stim_trip_fine_under.sp
.include lib/chip.sp
.end
