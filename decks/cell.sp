* @TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.temp @TEMP@
.option @OPTIONS@
.param vdd=@VDD@ @PARAMS@
VVDD VDD 0 @VDD@
VVSS VSS 0 0
X1 @PORTS@ @CELL@
@SOURCES@
@LOADS@
.control
@CONTROL@
.endc
.end
