switch_unit on-resistance and gate charge of the unit switch
* ---------------------------------------------------------------------------
* switch_unit.sp  on-resistance and gate charge of switches
* ---------------------------------------------------------------------------
* Prints ron_ohm, cgate_ff and two figures of ideal elements measured the
* same way (ron_check_ohm = 100, cgate_check_ff = 3) at the corner and
* temperature of the .lib and .temp lines.

.lib cornerMOSlv.lib mos_tt
.temp 27

* ---------------------------------------------------------------------------
* 7-unit switch, 10 mV drain-source
* ---------------------------------------------------------------------------
vdr   dr   0  0.31
vsr   sr   0  0.30
vgr   gr   0  1.2
xsw   dr   gr sr 0 sg13_lv_nmos w=14u l=0.13u ng=7

* ---------------------------------------------------------------------------
* One finger, gate step 0 to 1.2 V
* ---------------------------------------------------------------------------
vdq   dq   0  0.30
vsq   sq   0  0.30
vgq   gq   0  pulse(0 1.2 100p 30p 30p 10n 20n)
xfg   dq   gq sq 0 sg13_lv_nmos w=2u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Ideal elements through the same measurements
* ---------------------------------------------------------------------------
vdc   dc   0  0.31
vsc   sc   0  0.30
rck   dc   sc 100
vgc   gc   0  pulse(0 1.2 100p 30p 30p 10n 20n)
cck   gc   0  3f

.control
set rndseed=7
op
let ron_ohm       = -0.01 / i(vdr)
let ron_check_ohm = -0.01 / i(vdc)
print ron_ohm
print ron_check_ohm
tran 1p 1n
meas tran qg_c  integ i(vgq) from=0 to=1n
meas tran qck_c integ i(vgc) from=0 to=1n
let cgate_ff       = -qg_c / 1.2 / 1e-15
let cgate_check_ff = -qck_c / 1.2 / 1e-15
print cgate_ff
print cgate_check_ff
.endc
.end
