loop margins of the reference loop, the mirror filters and their servos
* bit 1 of each polarity takes its servo reference through a test source, the other bits as in the top
xatt rail att vmid sel vbn vdda 0 att
xbias vref vmid tho0 tho1 tho2 tho3 thu0 thu1 thu2 thu3 vbn vbp vdda 0 bias
xctrl clr range vref vbn vbp rst blk sel vdda 0 ctrl
xover0 att referenceover tho0 rst blk over0 vbn vbp vdda 0 obit
xover1 att att tho1 rst blk over1 vbn vbp vdda 0 obit
xover2 att att tho2 rst blk over2 vbn vbp vdda 0 obit
xover3 att att tho3 rst blk over3 vbn vbp vdda 0 obit
xunder0 att referenceunder thu0 rst blk under0 vbn vbp vdda 0 ubit
xunder1 att att thu1 rst blk under1 vbn vbp vdda 0 ubit
xunder2 att att thu2 rst blk under2 vbn vbp vdda 0 ubit
xunder3 att att thu3 rst blk under3 vbn vbp vdda 0 ubit
vinjectover referenceover att dc 0 ac 0
vinjectunder referenceunder att dc 0 ac 0

* supply, reference and rail
vsupply vdda 0 {vdd}
vreference referencesource 0 dc {vref} ac 0
rreference referencesource vref 1k
vrail railsource 0 dc {vrail} ac 1
rrail railsource railseries 1
lrail railseries rail 10n
vrange rangesource 0 0
rrange rangesource range 1k
vclear clearsource 0 0
rclear clearsource clr 1k
cover0 over0 0 50f
cunder0 under0 0 50f

.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 50 1k 5g
let loop_output = v(xover0.f)
let loop_input = v(att)
wrdata stability_filter_over.txt loop_output loop_input
let loop_output = v(xunder0.f)
wrdata stability_filter_under.txt loop_output loop_input
alter vrail acmag=0
alter vreference acmag=1
ac dec 50 1k 5g
let loop_output = v(xbias.force)
let loop_input = v(vref)
wrdata stability_bias.txt loop_output loop_input
alter vreference acmag=0
alter vinjectover acmag=1
alter vinjectunder acmag=1
ac dec 50 10 1g
let loop_output = v(xover0.f)
let loop_input = v(referenceover)
wrdata stability_servo_over.txt loop_output loop_input
let loop_output = v(xunder0.f)
let loop_input = v(referenceunder)
wrdata stability_servo_under.txt loop_output loop_input
.endc
.end
