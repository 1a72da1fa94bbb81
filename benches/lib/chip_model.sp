* a deck sets a model_ value by a .param line after this include, since the last value of a parameter wins
* typical parameters as the model bench extracts them at tt, for the records; the model bench sets its own
.param model_ratio_fine=0.45753 model_ratio_coarse=0.24067 model_highpass_tau=103.66n
.param model_tau_over0=1.2309n model_tau_over1=1.2369n model_tau_over2=1.1954n model_tau_over3=1.1576n
.param model_tau_under0=1.2421n model_tau_under1=1.3025n model_tau_under2=1.3011n model_tau_under3=1.2611n
.param model_threshold_over0=0.055518 model_threshold_over1=0.14051 model_threshold_over2=0.22456 model_threshold_over3=0.30952
.param model_threshold_under0=0.049751 model_threshold_under1=0.13552 model_threshold_under2=0.22124 model_threshold_under3=0.3069
.param model_comparator_charge=0.45227n model_comparator_delay=6.7618n model_block_time=0.4u model_hold_level=2.7
.model ledgewatch_model ledgewatch
+ ratio_fine={model_ratio_fine} ratio_coarse={model_ratio_coarse} highpass_tau={model_highpass_tau}
+ tau_over0={model_tau_over0} tau_over1={model_tau_over1} tau_over2={model_tau_over2} tau_over3={model_tau_over3}
+ tau_under0={model_tau_under0} tau_under1={model_tau_under1} tau_under2={model_tau_under2} tau_under3={model_tau_under3}
+ threshold_over0={model_threshold_over0} threshold_over1={model_threshold_over1}
+ threshold_over2={model_threshold_over2} threshold_over3={model_threshold_over3}
+ threshold_under0={model_threshold_under0} threshold_under1={model_threshold_under1}
+ threshold_under2={model_threshold_under2} threshold_under3={model_threshold_under3}
+ comparator_charge={model_comparator_charge} comparator_delay={model_comparator_delay} block_time={model_block_time} hold_level={model_hold_level}
* the three nodes after vdda and ground are the model's probes of att, rst and blk, named as in the macro
nchip rail vref range clr over0 over1 over2 over3 under0 under1 under2 under3 vdda 0 xchip.att xchip.rst xchip.blk ledgewatch_model

* supply and reference
bsupply supplysource 0 v = {vdd}*v(ramp)
rsupply supplysource vdda 1
breference referencesource 0 v = {vref}*v(ramp)
rreference referencesource vref 1k

* rail through 1 ohm and 10 nh
.param ring_frequency=20e6 ring_decay=50n
bslot slot 0 v = max(time - {first_slot}, 0) - {slot_period}*floor(max(time - {first_slot}, 0)/{slot_period})
brail railsource 0 v = {vrail}*v(ramp) + v(amplitude)*sin(6.2831853*{ring_frequency}*v(slot))*exp(-v(slot)/{ring_decay}) + v(spike) + v(ripple)*sin(6.2831853e6*time)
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
.option method=gear reltol=1e-3 rshunt=1e12 gmin=1e-10 klu
* ngspice finds the model from its working folder or the deck's folder, so model decks run from benches
.control
pre_osdi ../build/model/ledgewatch.osdi
.endc
