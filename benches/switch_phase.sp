switch_phase signed output phases of the switch core
* ---------------------------------------------------------------------------
* switch_phase.sp  template of the switch core phase bench
* ---------------------------------------------------------------------------
* Template: scripts/switch_phase.py fills the fields between at signs.
* LOk lags LO0 by k*45 deg, so slot m of the 5 ns period is
* [m*625 ps, (m+1)*625 ps) and its pulse with both 30 ps edges fits inside.
* Ideal current sources stand in for the transconductors (signed weight
* times iu, output resistance 40 kohm per unit) and resistors for the
* common-gate inputs, with 4 pF across each buffer input pair.

.include @NETLIST@
.lib cornerMOSlv.lib @CORNER@
.temp @TEMP@
@OPTIONS@

.param vb    = 0.30
.param vlo   = @VDD@
.param tlo   = 5n
.param tslot = 625p
.param tedge = 30p
.param rbuf  = 200
.param cpair = 4p
.param runit = 40k
.param iu    = 10u
.param frf   = @FRF@

* ---------------------------------------------------------------------------
* Switch core
* ---------------------------------------------------------------------------
xdut path1 path2 path3 path5 path6 path7 buf0 buf1 buf2 buf3 buf4 buf5 buf6
+ buf7 p0 p1 p2 p3 p4 p5 p6 p7 vss hrm8_sw
vgnd  vss  0    0

* ---------------------------------------------------------------------------
* LO slot pulses
* ---------------------------------------------------------------------------
vp0   p0   0    pulse(0 {vlo} {0*tslot} {tedge} {tedge} {tslot-2*tedge} {tlo})
vp1   p1   0    pulse(0 {vlo} {1*tslot} {tedge} {tedge} {tslot-2*tedge} {tlo})
vp2   p2   0    pulse(0 {vlo} {2*tslot} {tedge} {tedge} {tslot-2*tedge} {tlo})
vp3   p3   0    pulse(0 {vlo} {3*tslot} {tedge} {tedge} {tslot-2*tedge} {tlo})
vp4   p4   0    pulse(0 {vlo} {4*tslot} {tedge} {tedge} {tslot-2*tedge} {tlo})
vp5   p5   0    pulse(0 {vlo} {5*tslot} {tedge} {tedge} {tslot-2*tedge} {tlo})
vp6   p6   0    pulse(0 {vlo} {6*tslot} {tedge} {tedge} {tslot-2*tedge} {tlo})
vp7   p7   0    pulse(0 {vlo} {7*tslot} {tedge} {tedge} {tslot-2*tedge} {tlo})

* ---------------------------------------------------------------------------
* Buffer input stand-ins
* ---------------------------------------------------------------------------
vref  vref 0    {vb}
rb0   buf0 vref {rbuf}
rb1   buf1 vref {rbuf}
rb2   buf2 vref {rbuf}
rb3   buf3 vref {rbuf}
rb4   buf4 vref {rbuf}
rb5   buf5 vref {rbuf}
rb6   buf6 vref {rbuf}
rb7   buf7 vref {rbuf}
cp0   buf0 buf4 {cpair}
cp1   buf1 buf5 {cpair}
cp2   buf2 buf6 {cpair}
cp3   buf3 buf7 {cpair}

* ---------------------------------------------------------------------------
* Transconductor stand-ins, cosine at frf
* ---------------------------------------------------------------------------
ip1   vref path1 sin(0 {5*iu} {frf} 0 0 90)
ip2   vref path2 sin(0 {7*iu} {frf} 0 0 90)
ip3   vref path3 sin(0 {5*iu} {frf} 0 0 90)
ip5   vref path5 sin(0 {-5*iu} {frf} 0 0 90)
ip6   vref path6 sin(0 {-7*iu} {frf} 0 0 90)
ip7   vref path7 sin(0 {-5*iu} {frf} 0 0 90)
rp1   path1 vref {runit/5}
rp2   path2 vref {runit/7}
rp3   path3 vref {runit/5}
rp5   path5 vref {runit/5}
rp6   path6 vref {runit/7}
rp7   path7 vref {runit/5}

.control
set rndseed=7
save buf0 buf1 buf2 buf3 buf4 buf5 buf6 buf7 vref
tran @STEP@ @STOP@ 0 @STEP@
linearize buf0 buf1 buf2 buf3 buf4 buf5 buf6 buf7 vref
set wr_singlescale
set wr_vecnames
wrdata buffers.txt v(buf0) v(buf1) v(buf2) v(buf3) v(buf4) v(buf5) v(buf6) v(buf7) v(vref)
let tend_ns = time[length(time) - 1] * 1e9
print tend_ns
.endc
.end
