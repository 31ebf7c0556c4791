switch_timing transient of the switch core for its run time
* ---------------------------------------------------------------------------
* switch_timing.sp  template of the switch core timing deck
* ---------------------------------------------------------------------------
* Template: scripts/time_switch_core.py fills the fields between at signs
* (the corner is always the specification's tt),
* writes the deck into its run folder and runs it. Slot m of the 5 ns LO
* period is [m*625 ps, (m+1)*625 ps), and its pulse with both 30 ps edges
* fits inside.
* ibuf_ua is the mean current from BUF0 into its 100 ohm stand-in over the
* middle half of slot 6, where BUF0 is joined to PATH2 only.

.include @NETLIST@
.lib cornerMOSlv.lib @CORNER@
.temp @TEMP@

.param vb    = 0.30
.param vlo   = @VDD@
.param tlo   = 5n
.param tslot = 625p
.param tedge = 30p
.param rbuf  = @RBUF@
.param rpath = 10k
.param iu    = @IUNIT@
.param @WEIGHTS@

* ---------------------------------------------------------------------------
* Switch core
* ---------------------------------------------------------------------------
xdut @PORTS@ @SUBCKT@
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

* ---------------------------------------------------------------------------
* Path currents by signed weight
* ---------------------------------------------------------------------------
ip1   vref path1 {w1*iu}
ip2   vref path2 {w2*iu}
ip3   vref path3 {w3*iu}
ip5   vref path5 {-w5*iu}
ip6   vref path6 {-w6*iu}
ip7   vref path7 {-w7*iu}
rp1   path1 vref {rpath}
rp2   path2 vref {rpath}
rp3   path3 vref {rpath}
rp5   path5 vref {rpath}
rp6   path6 vref {rpath}
rp7   path7 vref {rpath}

.control
set rndseed=7
save buf0 vref
tran @STEP@ @STOP@
let ib = (v(buf0) - v(vref)) / @RBUF@
meas tran ibuf_a avg ib from=@T_FROM@ to=@T_TO@
let ibuf_ua = ibuf_a * 1e6
let tend_ns = time[length(time) - 1] * 1e9
print ibuf_ua
print tend_ns
rusage
.endc
.end
