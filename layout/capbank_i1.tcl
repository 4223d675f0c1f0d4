# ----------------------------------------------------------------------------
# capbank_i1.tcl   Layout of the I1 and Q1 capacitor bank
# ----------------------------------------------------------------------------

set cell capbank_i1
source [file join [file dirname [info script]] capbank.tcl]
