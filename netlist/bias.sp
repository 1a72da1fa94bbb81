.subckt bias vref vmid tho0 tho1 tho2 tho3 thu0 thu1 thu2 thu3 vbn vbp vdda vss
* ladder segment lengths, change these to re-centre the taps
.param lref=371.8u
.param lo0=17.0u lo1=26.0u lo2=26.0u lo3=26.0u
.param lu0=15.6u lu1=21.3u lu2=27.1u lu3=25.2u

* constant-gm core
xcorediode vbn vbn vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; unit device of every bit copy, at I_U
xcoremirror shield vbn degenerate vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; four units, sets gm = 1/R with the resistor
xcorepdiode vbp vbp vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; pmos unit device, at I_U
xcorepcopy vbn vbp vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; returns I_U to the nmos diode
xcorecascode vbp cascode shield vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; holds the mirror's drain near vbn, so the core ignores the supply
xcoreresistor degenerate vss vss rppd w=1u l=68u                                                    ; 17.6 kOhm sets I_U = 5 uA
* cascode bias
xcascodesource cascode vbp vdda vdda sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; half I_U
xcascodediode cascode cascode stack vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same density as the core cascode
xcascodefoot stack stack vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; lifts the cascode gate one vgs above the mirror's source

* start-up
* the pull fires once as vdda rises, then running holds start low, so the start path carries no current while the core runs.
xstartpull vbp start vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; pulls vbp down until the core conducts
xstartsense running vbp vdda vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; equal to the pmos diode, so it carries the pull's current
xstartreset running start vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; a quarter of the pull's strength, so the sense overcomes it
xstartinvertern start running vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; logic inverter
xstartinverterp start running vdda vdda sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
xrunningcap running vss cap_cmim w=10u l=10u                                                       ; 0.15 pF, keeps running low while the ramp couples into it
xstartcap vdda start cap_cmim w=10u l=10u                                                          ; 0.15 pF, lifts start with the ramp before the inverter conducts

* reference amplifier
xampinput load vref tail vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u          ; wide for headroom at 1.2 V
xampfeedback drive force tail vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u     ; matches the input
xampload load load vdda vdda sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; long, for gain and a small offset
xampmirror drive load vdda vdda sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; matches the load
xamptail tail vbn vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; I_U
xampcompensation drive vss cap_cmim w=26u l=26u                                                    ; 1 pF dominant pole
* reference follower and resistor
xfollower pcasc drive force vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; wide, so its gate sits low enough for the amplifier
xreferenceresistor force vss vss rppd w=1u l={lref}                                                ; 96 kOhm for I_ref = 12.5 uA

* pmos master, self-biased cascode
xpmaster pmaster pgate vdda vdda sg13_hv_pmos w=48u l=8u as=16.32p ad=16.32p ps=96.68u pd=96.68u    ; 384 um2 for matching
xpmastercascode pgate pcasc pmaster vdda sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u ; short, so the resistor alone sets its headroom
xpcascoderesistor pgate pcasc vss rppd w=1u l=100u                                                 ; 0.32 V across the main devices
* upper copy
xuppercopy pupper pgate vdda vdda sg13_hv_pmos w=48u l=8u as=16.32p ad=16.32p ps=96.68u pd=96.68u  ; equal to the master
xuppercascode tho3 pcasc pupper vdda sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u ; equal to the master's cascode
* copy into the nmos master
xturncopy pturn pgate vdda vdda sg13_hv_pmos w=48u l=8u as=16.32p ad=16.32p ps=96.68u pd=96.68u    ; equal to the master
xturncascode ncasc pcasc pturn vdda sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; equal to the master's cascode

* nmos master, self-biased cascode
xncascoderesistor ncasc ngate vss rppd w=1u l=100u                                                 ; 0.32 V across the main devices
xnmastercascode ngate ncasc nmaster vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; short, so the resistor alone sets its headroom
xnmaster nmaster ngate vss vss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u         ; 200 um2 for matching
* lower copy
xlowercopy nlower ngate vss vss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u       ; equal to the master
xlowercascode thu3 ncasc nlower vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u    ; equal to the master's cascode

* upper ladder
* one sheet and width for every segment and the reference resistor, so the taps follow VREF alone
xupper3 tho3 tho2 vss rppd w=1u l={lo3}       ; length set by the tap centring
xupper2 tho2 tho1 vss rppd w=1u l={lo2}       ; length set by the tap centring
xupper1 tho1 tho0 vss rppd w=1u l={lo1}       ; length set by the tap centring
xupper0 tho0 vmid vss rppd w=1u l={lo0}       ; length set by the tap centring
* lower ladder
xlower0 vmid thu0 vss rppd w=1u l={lu0}       ; length set by the tap centring
xlower1 thu0 thu1 vss rppd w=1u l={lu1}       ; length set by the tap centring
xlower2 thu1 thu2 vss rppd w=1u l={lu2}       ; length set by the tap centring
xlower3 thu2 thu3 vss rppd w=1u l={lu3}       ; length set by the tap centring

* mid-supply divider
xdividertop vdda upperhalf vss rppd w=0.5u l=333u                                                  ; 4.8 uA, 170 kOhm source
xdividerupper upperhalf vmid vss rppd w=0.5u l=333u                                                ; equal halves, so vmid is vdda/2
xdividerlower vmid lowerhalf vss rppd w=0.5u l=333u                                                ; equal to the top
xdividerbottom lowerhalf vss vss rppd w=0.5u l=333u                                                ; equal to the top
xmidcap1 vmid vss cap_cmim w=42u l=42u                                                             ; four of 2.6 pF, 1.8 us with the divider
xmidcap2 vmid vss cap_cmim w=42u l=42u                                                             ; as the first
xmidcap3 vmid vss cap_cmim w=42u l=42u                                                             ; as the first
xmidcap4 vmid vss cap_cmim w=42u l=42u                                                             ; as the first

* supply decoupling
* latch and comparator edges draw mA for a ns through the supply's 1 Ohm, so the macro carries its own charge
xdecouple1 vss vdda vss vss sg13_hv_nmos w=40u l=30u as=13.6p ad=13.6p ps=80.68u pd=80.68u   ; 5.6 pF of gate oxide
xdecouple2 vss vdda vss vss sg13_hv_nmos w=40u l=30u as=13.6p ad=13.6p ps=80.68u pd=80.68u   ; 5.6 pF, 11 pF in all
.ends bias
