* ideal converter for the search deck's test: a bit latches while the rail's departure in its polarity
* exceeds its trip and clears while clear is high
.param vdd=3.3 vrail=3.3
.param trip0=0.26 trip1=0.47 trip2=0.79 trip3=0.98 polarity=1
vsupply vdda 0 {vdd}
bslot slot 0 v = max(time - {first_slot}, 0) - {slot_period}*floor(max(time - {first_slot}, 0)/{slot_period})
brail rail 0 v = {vrail} + v(amplitude)*sin(1.2566371e8*v(slot))*exp(-v(slot)/50n)
xchip rail probe
.subckt probe rail
ratt rail att 1k
catt att 0 1p
.ends probe
.subckt bit departure clear out trip=0.25
bcharge 0 out i = 1e-2*u(v(departure) - {trip})*u({vdd} - v(out)) - 1e-2*u(v(clear) - {vdd}/2)*u(v(out))
cstate out 0 1p
rleak out 0 1g
.ends bit
bover departureover 0 v = v(rail) - {vrail}
bunder departureunder 0 v = {vrail} - v(rail)
xover0 departureover clearsource over0 bit trip={trip0}
xover1 departureover clearsource over1 bit trip={trip1}
xover2 departureover clearsource over2 bit trip={trip2}
xover3 departureover clearsource over3 bit trip={trip3}
xunder0 departureunder clearsource under0 bit trip={trip0}
xunder1 departureunder clearsource under1 bit trip={trip1}
xunder2 departureunder clearsource under2 bit trip={trip2}
xunder3 departureunder clearsource under3 bit trip={trip3}
