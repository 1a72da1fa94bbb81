.subckt ctrl clr range vref vbn vbp rst blk sel vdda vss
* supply slew sense
* the cap current is mirrored against a core copy, so a steady supply draws nothing here.
xslewcap vdda slew cap_cmim w=32u l=32u                                                              ; 1.5 pF, 0.15 uA at 0.1 V/us
xslewdiode slew slew vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; long, so a small slew current gives a usable gate voltage
xslewcopy steady slew vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; equal to the diode
xslewsource steady vbp vdda vdda sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; about 0.15 uA, the slew rate's threshold

* supply level sense
* the level is vsg plus 1.6 times the sense's vgs. The stack sets its own current through the resistors, so the core's
* mismatch reaches the level only through the sense device's weak pull-up.
xlevelpmos stackp stackp vdda vdda sg13_hv_pmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; diode near its zero-drift density, so its vsg holds over temperature
xlevelupper stackp level vss rppd w=0.5u l=460u                                                     ; 0.6 of the lower resistor, which sets the sense's share of the level
xlevellower level vss vss rppd w=0.5u l=760u                                                        ; about 2 uA through the stack at the level
xlevelsense low level vss vss sg13_hv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; long, at the density where its vgs moves little as the core current rises with temperature
xlevelsource low vbp vdda vdda sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; about 0.15 uA, a weak pull-up against the sense device

* reference level sense
xreferencesense unready vref vss vss sg13_hv_nmos w=2u l=3.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; gate load only, at the density where its vgs at the pull-up current moves little over temperature
xreferencesource unready vbp vdda vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; about 1.2 uA

* timer
* the threshold is a core copy through an rppd, so the time follows r times c rather than i_u.
xthresholdsource threshold vbp vdda vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 1.2 uA
xthresholdresistor threshold vss vss rppd w=0.5u l=1630u                                             ; 0.83 MOhm, 1 V at tt
xtimersource timer vbp vdda vdda sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; charge current
xtimercap timer vss cap_cmim w=58u l=58u                                                             ; 5 pF for 9 us at tt
xtimerclear timer clear vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; short, empties the timer while the hold is up
* timer comparator
xtimerreference mirror threshold common vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long pair, for a small offset at a slow ramp
xtimerinput waiting timer common vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; equal to the reference side
xtimermirror mirror mirror vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; diode of the pair's load
xtimerload waiting mirror vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; equal to the diode
xtimertail common vbp vdda vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; about 1.2 uA
xfinishedsense finished waiting vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; second stage, swings rail to rail
xfinishedsource finished vbp vdda vdda sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; long, off once finished
xunfinishedn unfinished finished vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
xunfinishedp unfinished finished vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos for equal edges
* timer empty
* a plain inverter, so the hold stays up even with no core current.
xemptyn empty timer vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; strong, pulls empty low while the timer is low
xemptyp empty timer vdda vdda sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; weak, trips near vt

* power-on logic
xrampingn ramping steady vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; logic inverter
xrampingp ramping steady vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; twice the nmos for equal edges
xcalmn calm ramping vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; logic inverter
xcalmp calm ramping vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; twice the nmos for equal edges
xhighn high low vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; logic inverter
xhighp high low vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u               ; twice the nmos for equal edges
xreadyn ready unready vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; logic inverter
xreadyp ready unready vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; twice the nmos for equal edges
* clear = not (calm and high and ready)
xclearcalm clear calm chain1 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; nand stack, minimum size
xclearhigh chain1 high chain2 vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; nand stack, minimum size
xclearready chain2 ready vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; nand stack, minimum size
xclearcalmp clear calm vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; nand pull-up, minimum size
xclearhighp clear high vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; nand pull-up, minimum size
xclearreadyp clear ready vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; nand pull-up, minimum size
* released = not (unfinished or empty)
xreleasedunfinished released unfinished vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nor pull-down, minimum size
xreleasedempty released empty vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; nor pull-down, minimum size
xreleasedunfinishedp released unfinished series vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nor stack, twice the nmos
xreleasedemptyp series empty vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; nor stack, twice the nmos

* clear input
xclrbarn clrbar clr vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; input inverter, minimum size
xclrbarp clrbar clr vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; twice the nmos for equal edges
* reset = not (clrbar and released)
xresetclr resetbar clrbar resetchain vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand stack, minimum size
xresetreleased resetchain released vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand stack, minimum size
xresetclrp resetbar clrbar vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; nand pull-up, minimum size
xresetreleasedp resetbar released vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand pull-up, minimum size
xresetdriven resetdrive resetbar vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; first buffer stage, twice minimum
xresetdrivep resetdrive resetbar vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the nmos for equal edges
xresetn rst resetdrive vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 180 fF of latch inputs
xresetp rst resetdrive vdda vdda sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; twice the nmos for equal edges

* range input
xrangebarn rangebar range vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; input inverter, minimum size
xrangebarp rangebar range vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; twice the nmos for equal edges
xrangedn ranged rangebar vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; minimum size
xrangedp ranged rangebar vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; twice the nmos for equal edges
* select delay
xselectresistor ranged delayed vss rppd w=0.5u l=196u                                                ; 100 kOhm
xselectcap delayed vss cap_cmim w=10u l=10u                                                          ; 0.15 pF, sel 12 to 15 ns late
xselbarn selbar delayed vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; minimum size
xselbarp selbar delayed vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; twice the nmos for equal edges
xseln sel selbar vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; drives the switch drivers in att
xselp sel selbar vdda vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; twice the nmos for equal edges
* range edge, ranged xor sel
xearlyranged early ranged earlychain vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand stack, minimum size
xearlyselbar earlychain selbar vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; nand stack, minimum size
xearlyrangedp early ranged vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; nand pull-up, minimum size
xearlyselbarp early selbar vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; nand pull-up, minimum size
xlaterangebar late rangebar latechain vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand stack, minimum size
xlatesel latechain sel vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; nand stack, minimum size
xlaterangebarp late rangebar vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; nand pull-up, minimum size
xlateselp late sel vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; nand pull-up, minimum size
* edge = not (early and late)
xedgeearly edge early edgechain vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; nand stack, minimum size
xedgelate edgechain late vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; nand stack, minimum size
xedgeearlyp edge early vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; nand pull-up, minimum size
xedgelatep edge late vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; nand pull-up, minimum size
xedgelown edgelow edge vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; minimum size
xedgelowp edgelow edge vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; twice the nmos for equal edges
* block stretch
xholdcharge hold edgelow vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; charges the hold at each range edge
xholddrain hold vbn vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; slow discharge from the core
xholdcap hold vss cap_cmim w=15u l=15u                                                               ; 0.34 pF, 0.45 us at fast
xblockbarn blockbar hold vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; minimum size
xblockbarp blockbar hold vdda vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; twice the nmos for equal edges
xblockn blk blockbar vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; 180 fF of latch inputs
xblockp blk blockbar vdda vdda sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u        ; twice the nmos for equal edges
.ends ctrl
