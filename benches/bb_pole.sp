bb_pole baseband pole of the buffers with their loads and capacitors
* ---------------------------------------------------------------------------
* bb_pole.sp  baseband pole of the buffers, loads and capacitors
* ---------------------------------------------------------------------------
* Filled by scripts/bb_pole.py. Each buffer input pair takes a differential
* 1 A AC current, as the switch paths give it in the mixer.

.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @BLOCK@
.include @LOADS@
.include @CIN@
@CBB_INCLUDE@

* ---------------------------------------------------------------------------
* Supply, bias and the transconductor's IBIAS input
* ---------------------------------------------------------------------------
vdd    vdd   0     @VDD@
ibias  vdd   ibias @IBIAS@
vigm   igm   igmx  0
@GM_LOAD@

* ---------------------------------------------------------------------------
* Bias cell, buffers, loads, capacitors and input currents
* ---------------------------------------------------------------------------
xbias  @BIAS_PINS@
xblk   @CB_PINS@
xrl    @RL_PINS@
xcin   @CIN_PINS@
@CBB_INSTANCE@
@INPUTS@

.control
op
ac dec 40 1e6 1e9
@MEASURES@
.endc
.end
