* a deck sets a model_ value by a .param line after this include, since the last value of a parameter wins
* typical parameters as the model bench extracts them at tt, for the records; the model bench sets its own
.param model_ratio_fine=0.454885 model_ratio_coarse=0.234717 model_highpass_tau=105.346n model_reset_coupling=0.00995912
.param model_tau_over0=1.23001n model_tau_over1=1.2361n model_tau_over2=1.19453n model_tau_over3=1.1567n
.param model_tau_under0=1.25593n model_tau_under1=1.27612n model_tau_under2=1.26263n model_tau_under3=1.23587n
.param model_threshold_over0=0.0555185 model_threshold_over1=0.140508 model_threshold_over2=0.224564 model_threshold_over3=0.309524
.param model_threshold_under0=0.0529861 model_threshold_under1=0.122609 model_threshold_under2=0.210855 model_threshold_under3=0.293065
.param model_coupling_over0=0.0277479 model_coupling_over1=0.0331648 model_coupling_over2=0.0381644 model_coupling_over3=0.0407878
.param model_coupling_under0=0.0333179 model_coupling_under1=0.0400104 model_coupling_under2=0.0450492 model_coupling_under3=0.0470385
.param model_comparator_charge_over0=0.21179n model_comparator_charge_over1=0.170507n model_comparator_charge_over2=0.171592n model_comparator_charge_over3=0.157694n
.param model_comparator_charge_under0=0.19182n model_comparator_charge_under1=0.160121n model_comparator_charge_under2=0.14073n model_comparator_charge_under3=0.135488n
.param model_gain_time_over0=7.81795n model_gain_time_over1=16.302n model_gain_time_over2=18.4384n model_gain_time_over3=21.4614n
.param model_gain_time_under0=14.9438n model_gain_time_under1=26.5065n model_gain_time_under2=36.0651n model_gain_time_under3=39.065n
.param model_output_delay_over=2.81392n model_output_delay_under=3.17144n
.param model_block_time=986.639n model_hold_level=2.65637 model_hold_delay=12.1794u
.model ledgewatch_model ledgewatch
+ ratio_fine={model_ratio_fine} ratio_coarse={model_ratio_coarse} highpass_tau={model_highpass_tau}
+ reset_coupling={model_reset_coupling}
+ tau_over0={model_tau_over0} tau_over1={model_tau_over1} tau_over2={model_tau_over2} tau_over3={model_tau_over3}
+ tau_under0={model_tau_under0} tau_under1={model_tau_under1} tau_under2={model_tau_under2} tau_under3={model_tau_under3}
+ threshold_over0={model_threshold_over0} threshold_over1={model_threshold_over1} threshold_over2={model_threshold_over2} threshold_over3={model_threshold_over3}
+ threshold_under0={model_threshold_under0} threshold_under1={model_threshold_under1} threshold_under2={model_threshold_under2} threshold_under3={model_threshold_under3}
+ coupling_over0={model_coupling_over0} coupling_over1={model_coupling_over1} coupling_over2={model_coupling_over2} coupling_over3={model_coupling_over3}
+ coupling_under0={model_coupling_under0} coupling_under1={model_coupling_under1} coupling_under2={model_coupling_under2} coupling_under3={model_coupling_under3}
+ comparator_charge_over0={model_comparator_charge_over0} comparator_charge_over1={model_comparator_charge_over1} comparator_charge_over2={model_comparator_charge_over2} comparator_charge_over3={model_comparator_charge_over3}
+ comparator_charge_under0={model_comparator_charge_under0} comparator_charge_under1={model_comparator_charge_under1} comparator_charge_under2={model_comparator_charge_under2} comparator_charge_under3={model_comparator_charge_under3}
+ gain_time_over0={model_gain_time_over0} gain_time_over1={model_gain_time_over1} gain_time_over2={model_gain_time_over2} gain_time_over3={model_gain_time_over3}
+ gain_time_under0={model_gain_time_under0} gain_time_under1={model_gain_time_under1} gain_time_under2={model_gain_time_under2} gain_time_under3={model_gain_time_under3}
+ output_delay_over={model_output_delay_over} output_delay_under={model_output_delay_under}
+ block_time={model_block_time} hold_level={model_hold_level} hold_delay={model_hold_delay}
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
