mirror filter of the drawn overshoot bit, 20 mhz through the attenuator, loaded as in the top
* the filter bench's events, with rst, blk and sel driven where the control block drives them
.include lib/stim_filter.sp
.include ../netlist/att.sp
.include ../netlist/bias.sp
.include ../netlist/obit.sp
.include ../netlist/ubit.sp

xatt rail att vmid sel vbn vdda 0 att
xbias vref vmid tho0 tho1 tho2 tho3 thu0 thu1 thu2 thu3 vbn vbp vdda 0 bias

* bit cells as in the top, bit 1 measured
xover0 att att tho0 rst blk over0 vbn vbp vdda 0 obit
xover1 att att tho1 rst blk over1 vbn vbp vdda 0 obit
xover2 att att tho2 rst blk over2 vbn vbp vdda 0 obit
xover3 att att tho3 rst blk over3 vbn vbp vdda 0 obit
xunder0 att att thu0 rst blk under0 vbn vbp vdda 0 ubit
xunder1 att att thu1 rst blk under1 vbn vbp vdda 0 ubit
xunder2 att att thu2 rst blk under2 vbn vbp vdda 0 ubit
xunder3 att att thu3 rst blk under3 vbn vbp vdda 0 ubit

* wire loads of the top
cwirerst rst 0 100f
cwireblk blk 0 100f
cwirevbn vbn 0 150f
cwirevbp vbp 0 150f
cwirevmid vmid 0 60f

* supply and reference
bsupply supplysource 0 v = {vdd}*v(ramp)
rsupply supplysource vdda 1
breference referencesource 0 v = {vref}*v(ramp)
rreference referencesource vref 1k

* rail through 1 ohm and 10 nh
bslot slot 0 v = max(time - {first_slot}, 0) - {slot_period}*floor(max(time - {first_slot}, 0)/{slot_period})
brail railsource 0 v = {vrail}*v(ramp) + v(amplitude)*sin(1.2566371e8*v(slot))*exp(-v(slot)/50n)
rrail railsource railseries 1
lrail railseries rail 10n

* range select, clear as the control block passes it on, set paths open
rselect rangesource sel 1k
rreset clearsource rst 1k
vblock blocksource 0 0
rblock blocksource blk 1k

* output loads
cover0 over0 0 50f
cover1 over1 0 50f
cover2 over2 0 50f
cover3 over3 0 50f
cunder0 under0 0 50f
cunder1 under1 0 50f
cunder2 under2 0 50f
cunder3 under3 0 50f

* reltol 1e-4, since at 1e-3 the operating point failed at slow
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-10 klu
.save v(rail) v(vdda) v(att) v(xover0.f)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n $&stop_time 0 0.1n
wrdata wave.txt v(rail) v(vdda) v(att) v(xover0.f)
.endc
.end
