input_bank testbench
* ----------------------------------------------------------------------------
* input_bank_tb.spice   Gain-step ratios of input_bank at tt
* ----------------------------------------------------------------------------

.include build/models/tt.spice
.include spice/input_bank.spice
.include benches/blocks/input_bank_ratio.spice

.end
