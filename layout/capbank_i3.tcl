# ----------------------------------------------------------------------------
# capbank_i3.tcl   Layout of the I3 and Q3 capacitor bank
# ----------------------------------------------------------------------------

set cell capbank_i3
source [file join [file dirname [info script]] capbank.tcl]
