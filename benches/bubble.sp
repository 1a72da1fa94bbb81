16 amplitude steps per polarity and range
.include lib/stim_bubble.sp
.include lib/chip.sp
.include lib/events.sp
.end
