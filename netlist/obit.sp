.subckt obit att ref th rst blk out vbn vbp vdda vss
* filter buffer
xbuffertail  tail     vbn      vss      vss  sg13_hv_nmos w=12u l=1u ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; 30 uA in fingers of the core's device
xbufferatt   attdrain att      tail     vss  sg13_hv_nmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; the core's density, so gm tracks the core
xbufferf     fdrain   f        tail     vss  sg13_hv_nmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; matches the att side
xattcas      load     lift     attdrain vss  sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; wide, both pair drains held 0.3 V above the tail, for the gain at f
xfcas        f        lift     fdrain   vss  sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; matches the att side's cascode
xloaddiode   load     load     vdda     vdda sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 15 uA at 1.05 V, leaves the pmos cascode room
xloadout     top      load     vdda     vdda sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; matches the load diode
xtopcas      f        tail     top      vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; gate on the tail, so it follows att
* cascode gate one diode above the tail
xliftfeed    lift     vbp      vdda     vdda sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; about 0.5 uA
xliftdiode   lift     lift     tail     vss  sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; long, so its gate-source voltage exceeds the cascodes' by 0.3 V
* filter capacitor and multiplier diode
xfilter      f        d        cap_cmim w=5.5u l=5.5u                                                          ; (n+1)c about 60 percent of the capacitance at f
xdiode       d        d        vss      vss  sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; short, at the copy's full current for a corner at d above 500 mhz, 2.7 um2 so the servo covers the mismatch
xdiodecas    stack    stack    d        vss  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; gives the copy its cascode gate
* one copy, since a second copy at half the current put the corner at d near 300 mhz at slow
xcopy        copy     d        vss      vss  sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; the diode's geometry, n = 1
xcopycas     f        stack    copy     vss  sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as the diode's cascode, holds the copy's drain at d
* diode current, a fixed part plus the servo's trim
xdiodefeed   stack    vbp      vdda     vdda sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 10 uA
xtrim        stack    trim     vdda     vdda sg13_hv_pmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; long, 5 uA with a low gm for the servo
* return source
xreturn      return   vbp      vdda     vdda sg13_hv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 15 uA, matches the copy
xreturncas   f        cascode  return   vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; short, so its gate-source voltage stays small
* return cascode bias
* the bias is drawn from the diode, so the return source stays off until the copy can conduct at power-up
xcascodediode cascode cascode  vdda     vdda sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; 1.7 V, leaves 0.45 V on the return source
xcascodesink cascode  d        vss      vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; about 2 uA
* offset servo
xservotail   well     vbp      vdda     vdda sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; about 1.2 uA, one long device
xservoref    leftcas  ref      well     well sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; 10 um2 for 2 mV, well on the tail so f sees little load
xservof      rightcas f        well     well sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; matches the ref side
xleftcas     left     vss      leftcas  well sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; gate at vss, holds both pair drains still
xrightcas    right    vss      rightcas well sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches the ref side's cascode
xleft        left     left     vss      vss  sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 128 um2, so the loads add under 1 mV to the servo's offset
xright       right    right    vss      vss  sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; matches the left load
xtrimdown    trim     left     vss      vss  sg13_hv_nmos w=4u l=32u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; quarter, limits the slew after a clipped lobe, 128 um2 for matching
xturn        turn     right    vss      vss  sg13_hv_nmos w=4u l=32u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matches the trim sink
xturndiode   turn     turn     vdda     vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 64 um2, the pmos half of the quarter mirror
xtrimup      trim     turn     vdda     vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; matches the turn diode
* the servo capacitor goes to vss, so at power-up the trim starts high and pulls f below att
xintegrator  trim     vss      cap_cmim w=12u l=12u                                                            ; loop near 2 us
* comparator
xcomptail    common   vbn      vss      vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 5 uA, since more current draws more gate charge from f as the bit trips
xcompth      thcas    th       common   vss  sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 12 um2, 2.9 mV, 3 mV with the mirror
xcompf       fcas     f        common   vss  sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; matches the threshold side
xthcascode   mirror   vdda     thcas    vss  sg13_hv_nmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; gate at vdda, keeps the pair's drains still, short for gm over c at sense
xsensecas    sense    vdda     fcas     vss  sg13_hv_nmos w=1u l=0.75u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; matches the threshold side's cascode
xmirror      mirror   mirror   vdda     vdda sg13_hv_pmos w=3u l=2.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 6.75 um2 at 0.43 of the pair's gm, 1.1 mV
xmirrorout   sense    mirror   vdda     vdda sg13_hv_pmos w=3u l=2.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; matches the mirror diode
* gain stage
xgain        trip     sense    vdda     vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; the mirror's w/l at twice its current, so it switches just past balance
xgainsink    trip     vbn      vss      vss  sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 5 uA, only while tripped
* trip inverter
xidlep       idle     trip     vdda     vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small, the trip node's only load
xidlen       idle     trip     vss      vss  sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; narrow, weaker than the pmos
* set gate
xpass        pass     idle     vdda     vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives set past the latch's pull-down
xsetp        set      blk      pass     vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as the pass device, in series
xsetidle     set      idle     vss      vss  sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; narrow, only holds set low
xsetblk      set      blk      vss      vss  sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; narrow, as the other pull-down
* latch, inverse side
xheld        inverse  state    vdda     vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; the set device's size, so set wins at 2.5 times its current
xinversecap  vdda     inverse  vdda     vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; 18 fF to vdda with inverse low and 8 fF with it high, lifts inverse with the supply so the latch powers up cleared
xinversen    inverse  state    vss      vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; holds inverse low while state is high
xinverseset  inverse  set      vss      vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; inverse falls in about 0.35 ns while the held device still pulls against it
* latch, state side
* Neither pull-up is a series stack, since a stack's inner node floats and a fast gate edge drove it past the rails.
xstatecap    vss      state    vss      vss  sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; 7 fF to vss with state low and 19 fF with it high, holds state down at power-up and against the kick of inverse's edge
xstatep      state    inverse  vdda     vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; short, so state rises while inverse falls
xstaterst    state    rst      vss      vss  sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; five times the state pmos's current, holds state near 0.1 V so reset dominates
xstaten      state    inverse  vss      vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; holds state low while inverse is high
* output
xdrivep      drive    state    vdda     vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small, drives only the output stage
xdriven      drive    state    vss      vss  sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; narrow, as the pmos
xoutp        out      drive    vdda     vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 50 fF in about 1 ns
xoutn        out      drive    vss      vss  sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; half the pmos for equal edges
.ends obit
