gm_unit transconductance and output resistance of the transconductor units
* ---------------------------------------------------------------------------
* gm_unit.sp  unit transconductance and output resistance
* ---------------------------------------------------------------------------
* Filled by scripts/gm_sizing.py. Each side output goes through 1 uF to a
* 0 V source, an AC short that leaves the output at its own DC.

.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.temp @TEMP@
.include @BLOCK@

* ---------------------------------------------------------------------------
* Supply, bias and differential RF drive behind series capacitors
* ---------------------------------------------------------------------------
vdd    vdd   0     @VDD@
ibias  vdd   ibias @IBIAS@
vrfp   rfsp  0     dc 0 ac 0.5
vrfn   rfsn  0     dc 0 ac 0.5 180
crfp   rfsp  rfp   1u
crfn   rfsn  rfn   1u

* ---------------------------------------------------------------------------
* Block and AC shorts at the side outputs
* ---------------------------------------------------------------------------
xblk   rfp rfn ibias vdd 0 t1p t1n t2p t2n t3p t3n hrm8_gm
c1p    t1p   o1p   1u
c1n    t1n   o1n   1u
c2p    t2p   o2p   1u
c2n    t2n   o2n   1u
c3p    t3p   o3p   1u
c3n    t3n   o3n   1u
vo1p   o1p   0     dc 0 ac 0
vo1n   o1n   0     dc 0 ac 0
vo2p   o2p   0     dc 0 ac 0
vo2n   o2n   0     dc 0 ac 0
vo3p   o3p   0     dc 0 ac 0
vo3n   o3n   0     dc 0 ac 0

* ---------------------------------------------------------------------------
* One feed resistor of the block's size, 1 V across
* ---------------------------------------------------------------------------
vfeed  fa    0     1
xfeed  fa    0     0     rppd w=@FEEDW@ l=@FEEDL@

.control
op
@PRINTS@
let feed_ohm = -1 / i(vfeed)
print feed_ohm

* transconductance of each pair, differential drive
foreach f @FREQS@
  ac lin 1 $f $f
  let vin = v(rfp) - v(rfn)
  let y1 = -(i(vo1p) - i(vo1n)) / vin
  let y2 = -(i(vo2p) - i(vo2n)) / vin
  let y3 = -(i(vo3p) - i(vo3n)) / vin
  let yin = -i(vrfp) / v(rfp)
  let y1r = real(y1)
  let y1i = imag(y1)
  let y2r = real(y2)
  let y2i = imag(y2)
  let y3r = real(y3)
  let y3i = imag(y3)
  let yinr = real(yin)
  let yini = imag(yin)
  echo "gm_pair1_$f = $&y1r $&y1i"
  echo "gm_pair2_$f = $&y2r $&y2i"
  echo "gm_pair3_$f = $&y3r $&y3i"
  echo "yin_$f = $&yinr $&yini"
end

* output admittance of each pair, RF quiet, outputs driven differentially
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @vo1p[acmag] = 0.5
alter @vo1n[acmag] = 0.5
alter @vo1n[acphase] = 180
alter @vo2p[acmag] = 0.5
alter @vo2n[acmag] = 0.5
alter @vo2n[acphase] = 180
alter @vo3p[acmag] = 0.5
alter @vo3n[acmag] = 0.5
alter @vo3n[acphase] = 180
ac lin 1 @FOUT@ @FOUT@
let z1 = -(v(t1p) - v(t1n)) / (i(vo1p) - i(vo1n))
let z2 = -(v(t2p) - v(t2n)) / (i(vo2p) - i(vo2n))
let z3 = -(v(t3p) - v(t3n)) / (i(vo3p) - i(vo3n))
let g1o = real(1 / z1)
let g2o = real(1 / z2)
let g3o = real(1 / z3)
echo "gout_pair1 = $&g1o"
echo "gout_pair2 = $&g2o"
echo "gout_pair3 = $&g3o"
let b1o = imag(1 / z1)
let b2o = imag(1 / z2)
let b3o = imag(1 / z3)
echo "bout_pair1 = $&b1o"
echo "bout_pair2 = $&b2o"
echo "bout_pair3 = $&b3o"
.endc
.end
