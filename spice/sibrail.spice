* ============================================================================
* sibrail.spice  rail-to-rail-input operational amplifier, top level
* ============================================================================

.subckt sibrail INP INN OUT EN IBIAS VDD VSS

xbias   IBIAS EN VBN VBNC VBP VBPC ENI VDD VSS           sibrail_bias
xinput  INP INN BOT1 BOT2 TOP1 TOP2 VBN VBP VDD VSS      sibrail_input
xfold   TOP1 TOP2 BOT1 BOT2 OUT1 VBP VBPC VBNC VDD VSS   sibrail_fold
xoutput OUT1 OUT VBN ENI VDD VSS                         sibrail_output

* ---------------------------------------------------------------- wire loads
* Estimated routing capacitance of the nets between blocks, to VSS. The
* drawn and extracted amplifier replaces them.
cw_vbn  VBN  VSS 60f
cw_vbnc VBNC VSS 30f
cw_vbp  VBP  VSS 80f
cw_vbpc VBPC VSS 30f
cw_eni  ENI  VSS 30f
cw_top1 TOP1 VSS 25f
cw_top2 TOP2 VSS 25f
cw_bot1 BOT1 VSS 25f
cw_bot2 BOT2 VSS 25f
cw_out1 OUT1 VSS 15f

.ends sibrail
