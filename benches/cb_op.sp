cb_op operating point of the common-gate buffers and their bias
* ---------------------------------------------------------------------------
* cb_op.sp  operating point of the common-gate buffers and their bias
* ---------------------------------------------------------------------------
* Filled by scripts/cb_op.py. The switch paths carry no DC in the mixer, so
* each buffer input gets a 0 A source that carries the AC probe current.

.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.temp @TEMP@
@OPTIONS@
.include @BLOCK@

* ---------------------------------------------------------------------------
* Supply, bias and the transconductor's IBIAS input
* ---------------------------------------------------------------------------
vdd    vdd   0     @VDD@
ibias  vdd   ibias @IBIAS@
vigm   igm   igmx  0
@GM_LOAD@

* ---------------------------------------------------------------------------
* Bias cell, buffers, loads and switch-path stand-ins
* ---------------------------------------------------------------------------
xbias  @BIAS_PINS@
xblk   @CB_PINS@
@LOADS@

.control
op
@PRINTS@
@AC@
.endc
.end
