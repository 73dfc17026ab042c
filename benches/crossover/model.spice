* ============================================================================
* model.spice  the Verilog-A model in place of the transistors
* ============================================================================
* fixture.spice places the amplifier as subcircuit sibrail, so the model's
* instance is wrapped in a subcircuit of that name. The card sibrail_fit comes
* from the model bench, and the run's case.spice loads the compiled model.
.subckt sibrail inp inn out en ibias vdd vss
n1 inp inn out en ibias vdd vss sibrail_fit
.ends
