trip search, coarse range, undershoot
.include lib/stim_trip_coarse_under.sp
.include lib/chip.sp
.end
