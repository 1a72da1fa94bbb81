.include ../../netlist/ledgewatch.sp
xchip rail vref range clr over0 over1 over2 over3 under0 under1 under2 under3 vdda 0 ledgewatch

* supply and reference
bsupply supplysource 0 v = {vdd}*v(ramp)
rsupply supplysource vdda 1
breference referencesource 0 v = {vref}*v(ramp)
rreference referencesource vref 1k

* rail through 1 ohm and 10 nh
bslot slot 0 v = max(time - {first_slot}, 0) - {slot_period}*floor(max(time - {first_slot}, 0)/{slot_period})
brail railsource 0 v = {vrail}*v(ramp) + v(amplitude)*sin(1.2566371e8*v(slot))*exp(-v(slot)/50n) + v(spike) + v(ripple)*sin(6.2831853e6*time)
vrailac railsource railinner dc 0 ac 1
rrail railinner railseries 1
lrail railseries rail 10n

* control pins
rrange rangesource range 1k
rclear clearsource clr 1k

* output loads
cover0 over0 0 50f
cover1 over1 0 50f
cover2 over2 0 50f
cover3 over3 0 50f
cunder0 under0 0 50f
cunder1 under1 0 50f
cunder2 under2 0 50f
cunder3 under3 0 50f
