* ============================================================================
* sibrail.spice  rail-to-rail-input operational amplifier, top level
* ============================================================================
* The nets between the blocks carry no estimated wire loads: the rows are
* simulated on the drawn amplifier's extraction, which holds their
* capacitance.

.subckt sibrail INP INN OUT EN IBIAS VDD VSS

xbias   IBIAS EN VBN VBNC VBP VBPC ENI VDD VSS           sibrail_bias
xinput  INP INN BOT1 BOT2 TOP1 TOP2 VBN VBP VDD VSS      sibrail_input
xfold   TOP1 TOP2 BOT1 BOT2 OUT1 VBP VBPC VBNC VDD VSS   sibrail_fold
xoutput OUT1 OUT VBN ENI VDD VSS                         sibrail_output

.ends sibrail
