trip train of the trip method record, landed fine under
.include lib/stim_landed_fine_under.sp
.include lib/chip.sp
.include lib/events.sp
.end
