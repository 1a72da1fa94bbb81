idle supply current after clear
.include lib/stim_idle.sp
.include lib/chip.sp
.include lib/events.sp
.end
