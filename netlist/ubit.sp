.subckt ubit att ref th rst blk out vbn vbp vdda vss
* filter buffer
xbuffertail  tail     vbp      vdda     vdda sg13_hv_pmos w=12u l=1u ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; 30 uA in fingers of the core's device, the rest of the budget goes to the multiplier
xbufferatt   attdrain att      tail     tail sg13_hv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; the core's density, so gm tracks the core
xbufferf     fdrain   f        tail     tail sg13_hv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; well on the tail, so its gate barely loads f
xattcas      load     lift     attdrain tail sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; wide cascodes hold both drains, for the gain at f
xfcas        f        lift     fdrain   tail sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; matches its twin
xloaddiode   load     load     vss      vss  sg13_hv_nmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; the core's density, at the buffer's half current
xloadout     bottom   load     vss      vss  sg13_hv_nmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; matches the diode
xbottomcas   f        cascode  bottom   vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; on the return's cascode bias, leaves the load about 0.3 V
* cascode gate one diode below the tail
xliftdiode   lift     lift     tail     tail sg13_hv_pmos w=1u l=14u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; leaves the pair 0.29 V at slow and the f cascode 0.39 V at fast
xliftsink    lift     vbn      vss      vss  sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; about 1 uA
* filter capacitor and multiplier diode
xfilter      f        d        cap_cmim w=4.05u l=4.05u                                                         ; sets tau near 1.27 ns at tt
xdiode       d        d        vdda     vdda sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; short, about 14 uA, so gm over the capacitance at d stays above 500 mhz
* copy, a repeated instance of the diode
* One copy of a strong diode, since the filter capacitor itself loads d and a second copy of half the current lagged more.
xcopy        copy     d        vdda     vdda sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; the diode's geometry, n = 1
xcopycas     f        copygate copy     vdda sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; holds the copy's drain near the diode's
* copy cascode gate
* The diode has no cascode of its own, since the gate capacitance behind one would halve the multiplier's corner.
xcopybias    copygate copygate vdda     vdda sg13_hv_pmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; long, puts the copy's drain near the diode's
xcopybiassink copygate vbn     vss      vss  sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; about 1 uA
* diode current, a fixed part plus the servo's trim
xdiodefeed   d        quietbias vss     vss  sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; two core units, leaves the trim room on both sides at every corner
xtrim        d        trim     vss      vss  sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; long, about 3 uA with a low gm, so the servo loop converges at dc
* return source
xreturn      return   quietbias vss     vss  sg13_hv_nmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; 15 uA, matches the copy
xreturncas   f        cascode  return   vss  sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; long, for the gain at f
* quiet bias for the return and the diode feed
* ATT couples into VBN through every bit's tail, and the return and the diode feed turn that into current at f with unequal gm, so both take VBN through a low-pass of about 200 ns.
xquietresistor vbn     quietbias vss    rppd w=0.5u l=386u                                                      ; about 200 kOhm
xquietcap    vss      quietbias vss      vss  sg13_hv_nmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u    ; about 1.2 pF of gate oxide
* return cascode bias
xcascodediode cascode cascode  vss      vss  sg13_hv_nmos w=1u l=30u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; long, leaves about 0.4 V on the return source
xcascodefeed cascode  vbp      vdda     vdda sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; about 1.5 uA, from vbp so the diode node carries no extra gate
* offset servo
xservotail   servotail vbp      vdda     vdda sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; about 0.5 uA
xservoref    leftcas  ref      servotail tail sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u       ; 10 um2 for 2 mV, well on the buffer's tail, which follows f
xservof      rightcas f        servotail tail sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u      ; matches its twin
xleftcas     left     vss      leftcas  tail sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; gate at vss, keeps the drain of the f side still
xrightcas    right    vss      rightcas tail sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; matches its twin
xleft        left     left     vss      vss  sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; long, so its mismatch reaches f divided by its overdrive
xright       right    right    vss      vss  sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; matches its twin
xtrimdown    trim     left     vss      vss  sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; a quarter, limits the slew after a clipped lobe
xturn        turn     right    vss      vss  sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; a quarter, matches the trim's sink
xturndiode   turn     turn     vdda     vdda sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; long, for a small mismatch at its current
xtrimup      trim     turn     vdda     vdda sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; matches its diode
* The servo capacitor goes to vdda, so at power-up the trim starts high and lifts f above att.
xintegrator  vdda     trim     cap_cmim w=16u l=16u                                                            ; loop near 1 us
* comparator
xcomptail    common   vbp      vdda     vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 5 uA
xcompth      thcas    th       common   common sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; 8 um2, 2.3 mV, wide for gm at its current, well on its source
xcompf       fcas     f        common   common sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; matches its twin
xthcascode   mirror   vss      thcas    common sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; gate at vss, keeps the pair's drains still
xsensecas    sense    vss      fcas     common sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; matches its twin
* At idle the f side is off, and at -40 C its cascode's source would float on leakage alone, so both sides carry a small bleed.
xthbleed     thcas    vbp      vdda     vdda sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; long, about 40 nA, keeps the cascode conducting while its input is off
xfbleed      fcas     vbp      vdda     vdda sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; matches its twin, so the mirror stays balanced
xmirror      mirror   mirror   vss      vss  sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 8 um2 at half the pair's gm, 1.8 mV
xmirrorout   sense    mirror   vss      vss  sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; matches the mirror
* gain stage
xgain        trip     sense    vss      vss  sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; wide and short, switches well below the clamp's level
* The clamp stops sense near 1.2 V, so the f side's cascode stays in saturation and the pair's drain does not pull on f as the bit trips.
xsenseclamp  sense    sense    vss      vss  sg13_hv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; weak diode, draws little before the gain stage switches, 1.5 mV of offset
xgainsource  trip     vbp      vdda     vdda sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 5 uA, only while tripped
* set gate, trip is low while f is under th
xpass        pass     trip     vdda     vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; wide, since two pmos are in series
xsetp        set      blk      pass     vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; in series with the pass device
xsettrip     set      trip     vss      vss  sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; small, the set gate drives only the latch
xsetblk      set      blk      vss      vss  sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; small, the set gate drives only the latch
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
xdrivep      drive    state    vdda     vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; small, drives only the output stage
xdriven      drive    state    vss      vss  sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; small, drives only the output stage
xoutp        out      drive    vdda     vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 50 fF in about 1 ns
xoutn        out      drive    vss      vss  sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; half the pmos, for even edges
* wire loads node by node from the capacitance-only extraction of the drawn obit (build/layout/obit.gds), the same cell mirrored
cwiretail      tail      vss      15.5f
cwireattdrain  attdrain  vss      11.6f
cwirefdrain    fdrain    vss      5.7f
cwireload      load      vss      13.1f
cwirebottom    bottom    vss      3.4f
cwirelift      lift      vss      26.1f
cwiref         f         vss      18.5f
cwired         d         vss      10.8f
cwirecopy      copy      vss      5.9f
cwirecopygate  copygate  vss      11.0f
cwirereturn    return    vss      4.7f
cwirecascode   cascode   vss      12.7f
cwiretrim      trim      vss      28.4f
cwireservotail servotail vss      13.4f
cwireleftcas   leftcas   vss      6.1f
cwirerightcas  rightcas  vss      4.1f
cwireleft      left      vss      38.7f
cwireright     right     vss      40.7f
cwireturn      turn      vss      29.4f
cwirecommon    common    vss      9.4f
cwirethcas     thcas     vss      5.1f
cwirefcas      fcas      vss      5.6f
cwiremirror    mirror    vss      9.2f
cwiresense     sense     vss      4.6f
cwiretrip      trip      vss      3.9f
cwirepass      pass      vss      1.9f
cwireset       set       vss      3.2f
cwireinverse   inverse   vss      6.0f
cwirestate     state     vss      9.9f
cwiredrive     drive     vss      3.8f
* quietbias has no twin in obit and keeps its estimate, small beside its 1.2 pF
cwirequietbias quietbias vss      2.0f
* the well entries stand for the n-wells of the pairs, the servo's on the buffer's tail
cwelltail    tail     vss      15f
cwellcommon  common   vss      5f
.ends ubit
