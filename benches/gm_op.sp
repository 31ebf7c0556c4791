gm_op operating point of the transconductor block
* ---------------------------------------------------------------------------
* gm_op.sp  operating point of the transconductor block
* ---------------------------------------------------------------------------
* Filled by scripts/gm_op.py. The RF pins see the bench only through series
* capacitors, so their DC comes from the block's own replica.

.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.temp @TEMP@
@OPTIONS@
.include @BLOCK@

* ---------------------------------------------------------------------------
* Supply, bias and RF source
* ---------------------------------------------------------------------------
vdd    vdd   0     @VDD@
ibias  vdd   ibias @IBIAS@
vrf    rfs   0     0
crfp   rfs   rfp   10p
crfn   rfs   rfn   10p

* ---------------------------------------------------------------------------
* Block, side outputs coupled to grounded switch-node stand-ins
* ---------------------------------------------------------------------------
xblk   rfp rfn ibias vdd 0 t1p t1n t2p t2n t3p t3n hrm8_gm
c1p    t1p   0     1.5p
c1n    t1n   0     1.5p
c2p    t2p   0     2.1p
c2n    t2n   0     2.1p
c3p    t3p   0     1.5p
c3n    t3n   0     1.5p

.control
op
@PRINTS@
.endc
.end
