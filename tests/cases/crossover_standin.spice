* ============================================================================
* crossover_standin.spice  behavioural buffer of known distortion
* ============================================================================
* OUT follows INP with a square and a cube of its excursion from VDD/2, sized
* for a sine from 0.5 V to VDD-0.5 V: second harmonic 60 dB and third 70 dB
* under the fundamental. It ignores INN, so the loop cannot hide the terms.
.param amplitude={vdd/2-0.5}
.param square={2e-3/amplitude}
.param cube={4*10**(-3.5)/amplitude**2}

.subckt sibrail inp inn out en ibias vdd vss
bout  drive vss v = v(inp,vss) + square*(v(inp,vss)-v(vdd,vss)/2)**2 + cube*(v(inp,vss)-v(vdd,vss)/2)**3
rout  drive out 1
rbias ibias vss 500k
.ends
