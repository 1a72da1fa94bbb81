lowest supply and reference at which the power-on hold releases
* the macro is instantiated as in lib/chip.sp, so each mismatch sample draws the same devices as the event benches
.include ../netlist/ledgewatch.sp
xchip rail vref range clr over0 over1 over2 over3 under0 under1 under2 under3 vdda 0 ledgewatch

* supply, reference, rail and control pins
vsupply vdda 0 {vdd}
vreference referencesource 0 {vref}
rreference referencesource vref 1k
vrail rail 0 {vrail}
vrange rangesource 0 0
rrange rangesource range 1k
* clr follows the supply, so every latch rests cleared and the operating point has one solution. released is
* formed ahead of the clear gate, so clr does not move it
rclear vdda clr 1k

* output loads
cover0 over0 0 50f
cover1 over1 0 50f
cover2 over2 0 50f
cover3 over3 0 50f
cunder0 under0 0 50f
cunder1 under1 0 50f
cunder2 under2 0 50f
cunder3 under3 0 50f

.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsupply 3.6 1.8 -10m
let released = v(xchip.xctrl.released)
let supply = v(vdda)
let reference = v(vref)
wrdata hold_supply.txt supply reference released
dc vreference 1.2 0.4 -5m
let released = v(xchip.xctrl.released)
let supply = v(vdda)
let reference = v(vref)
wrdata hold_reference.txt supply reference released
.endc
.end
