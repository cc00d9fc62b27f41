* Watlift model: capacitance of the coupling MIMs at the corner, one capacitor a source
.include @HEADER@

@CAPACITORS@

.control
set numdgt=15
ac lin 1 1meg 1meg
@PRINTS@
.endc
.end
