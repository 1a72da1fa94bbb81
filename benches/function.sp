fixed event sequence in both ranges with range changes
.include lib/stim_function.sp
.include lib/chip.sp
.include lib/events.sp
.end
