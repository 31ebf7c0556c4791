passive_values values of one passive cell at one corner
* ---------------------------------------------------------------------------
* passive_values.sp  values of one passive cell at one corner
* ---------------------------------------------------------------------------
* Filled by scripts/passive_values.py. Every port is held by a source, so
* each value comes from the current of one source.

.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
@OPTIONS@
.include @NETLIST@

@SOURCES@
@INSTANCE@

.control
@CONTROL@
.endc
.end
