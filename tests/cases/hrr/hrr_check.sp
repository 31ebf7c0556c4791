hrr_check ideal-switch switch core against the behavioural model
* ---------------------------------------------------------------------------
* hrr_check.sp  template of the ideal-switch HRR cross-check
* ---------------------------------------------------------------------------
* Template: scripts/hrr_check.py fills the fields between at signs.
* Each slot pulse crosses the switch threshold at its slot edges, so the
* slots follow each other without gap or overlap. P0 starts high so that
* every path node is joined to a buffer in the operating point.

.param tlo   = {1/@FLO@}
.param tslot = {tlo/8}
.param tedge = 1p
.param rbuf  = @RBUF@
.param cpair = @CPAIR@
.param frf   = @FRF@

.model swideal sw vt=0.5 vh=0 ron=1m roff=1e12
.options reltol=1e-6 abstol=1e-15 vntol=1e-12 method=gear maxord=2

* ---------------------------------------------------------------------------
* LO slot pulses
* ---------------------------------------------------------------------------
vp0   p0   0    pulse(1 0 {1*tslot-tedge/2} {tedge} {tedge} {7*tslot-tedge} {tlo})
vp1   p1   0    pulse(0 1 {1*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tlo})
vp2   p2   0    pulse(0 1 {2*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tlo})
vp3   p3   0    pulse(0 1 {3*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tlo})
vp4   p4   0    pulse(0 1 {4*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tlo})
vp5   p5   0    pulse(0 1 {5*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tlo})
vp6   p6   0    pulse(0 1 {6*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tlo})
vp7   p7   0    pulse(0 1 {7*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tlo})

* ---------------------------------------------------------------------------
* Buffer inputs
* ---------------------------------------------------------------------------
vref  vref 0    0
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
* Transconductor paths, cosine at frf
* ---------------------------------------------------------------------------
@PATHS@

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------
@SWITCHES@

.control
save buf0 buf1 buf2 buf3 buf4 buf5 buf6 buf7 vref
tran @STEP@ @STOP@ @START@ @STEP@
linearize buf0 buf1 buf2 buf3 buf4 buf5 buf6 buf7 vref
set wr_singlescale
set wr_vecnames
wrdata buffers.txt v(buf0) v(buf1) v(buf2) v(buf3) v(buf4) v(buf5) v(buf6) v(buf7) v(vref)
let tend_ns = time[length(time) - 1] * 1e9
print tend_ns
.endc
.end
