* ------------------------------------------------------------------------------
* bank.spice
* Bank with every channel on, for the bank's own rows
* ------------------------------------------------------------------------------

.include bank_dut.spice
.include sources.spice
.include bank_inputs.spice
