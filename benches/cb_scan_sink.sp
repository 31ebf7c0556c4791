cb_scan_sink single sink units at a fixed current and drain voltage
* ---------------------------------------------------------------------------
* cb_scan_sink.sp  single sink units at 10 uA and a fixed V_DS
* ---------------------------------------------------------------------------
* Filled by scripts/cb_scan.py. Each unit's gate is driven by a bounded
* high-gain source through 1 Gohm and 1 F, so the DC loop sets the drain
* to V_DS while the gate stays at AC ground for the 1 A drain probe.

.lib cornerMOSlv.lib @MOS@
.temp @TEMP@

* ---------------------------------------------------------------------------
* Drain target
* ---------------------------------------------------------------------------
vtarget target 0 @VDS@

* ---------------------------------------------------------------------------
* Units, one independent loop each
* ---------------------------------------------------------------------------
@UNITS@

.control
op
@PRINTS@
@AC@
.endc
.end
