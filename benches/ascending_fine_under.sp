trip train of the trip method record, ascending fine under
.include lib/stim_ascending_fine_under.sp
.include lib/chip.sp
.include lib/events.sp
.end
