# ----------------------------------------------------------------------------
# capbank_i2.tcl   Layout of the I2 and Q2 capacitor bank
# ----------------------------------------------------------------------------

set cell capbank_i2
source [file join [file dirname [info script]] capbank.tcl]
