* @TITLE@
.lib @MODELS@ @SECTION@
@INCLUDES@
.temp @TEMP@
.option @OPTIONS@
.param vdd=@VDD@
VVDD VDD 0 @VDD@
VVSS VSS 0 0
@INSTANCES@
@SOURCES@
@LOADS@
.control
@CONTROL@
.endc
.end
