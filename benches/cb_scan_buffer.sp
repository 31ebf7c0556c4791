cb_scan_buffer single common-gate buffers at a fixed current and source
* ---------------------------------------------------------------------------
* cb_scan_buffer.sp  single common-gate buffers with their load
* ---------------------------------------------------------------------------
* Filled by scripts/cb_scan.py. Each buffer's gate is driven by a bounded
* high-gain source through 1 Gohm and 1 F, so the DC loop sets the source
* voltage while the gate stays at AC ground for the 1 A source probe.

.lib cornerMOSlv.lib @MOS@
.temp @TEMP@

* ---------------------------------------------------------------------------
* Supply and source target
* ---------------------------------------------------------------------------
vdd     vdd    0 @VDD@
vtarget target 0 @VS@

* ---------------------------------------------------------------------------
* Buffers, one independent loop each
* ---------------------------------------------------------------------------
@BUFFERS@

.control
op
@PRINTS@
@AC@
.endc
.end
