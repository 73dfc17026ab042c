* ============================================================================
* sibrail_bias.spice  cascode bias generator with enable
* ============================================================================
* Node names
*   ENB          enable complement
*   ENS, ENST    slow copy of EN and its current-starved tail
*   ENSB, ENSD   ENS inverted and squared
*   ENBP         ENBD pull-up stack
*   ENBD, ENAD   ENB delayed on EN falling and its complement
*   ENIP         ENI pull-up stack
*   NF, NCF      drains of the cascoded VBN and VBNC feeds
*   NCG          VBNC stack, gate of the bottom mirror replica
*   CMP          wake-up comparator output
*   CMP1..CMP3   inverter chain from CMP to ENI

.subckt sibrail_bias IBIAS EN VBN VBNC VBP VBPC ENI VDD VSS

* ---------------------------------------------------------------- enable
* Minimum size, the enable nets drive only switch gates
xien_n   ENB   EN    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* Twice the NMOS width for a threshold near mid-supply
xien_p   ENB   EN    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- power-down delay
* At EN falling a current-starved tail discharges ENS, so the bias switches
* act 20 to 50 ns after ENB rises and at least 13 ns after ENI has opened
* the output switch. The delay follows IBIAS and a gate capacitor, not the
* corner: a long pull-down alone would be quickest at ff_hot, 5.5 V, where
* the output switch also opens soonest. At EN rising ENBD falls straight
* from EN, so the wake-up is unchanged.
* Weak, so that ENSD rises only after EN has taken ENBD down
xens_p   ENS   ENB   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42
* Connects the tail while EN is low
xens_n   ENS   ENB   ENST  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* Copy of the VBNC replica, 1.0 to 1.6 uA. Not on IBIAS, because gate area
* there slows the bias start at wake-up (3 ns at ff_hot for W=0.5 L=4).
xenst_n  ENST  NCG   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.5   l=4    ad=0.145 as=0.145 pd=1.58  ps=1.58
* Latches ENS low once ENBD rises, because the bias switches then take NCG
* away from the starved tail and a floating ENS would leak up at 125 C
xenst_l  ENST  ENBD  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* About 12 fF of the 16 to 20 fF on ENS
xcens    VSS   ENS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
* Two inverters square the slow ENS edge. With one, ENBD crept up to 0.5 V
* over 30 ns at ff_hot and the bias switches leaked VBN down before acting.
xiens_n  ENSB  ENS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xiens_p  ENSB  ENS   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xiensd_n ENSD  ENSB  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xiensd_p ENSD  ENSB  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
* NOR of ENSD and EN. EN releases the bias switches on its own ramp, as it
* did through ENB. Released by the sharp ENSD edge instead, xsib injected
* its channel charge into IBIAS, 25 mV below VSS at ff_hot, and the wake-up
* took up to 1.7 ns longer.
xienbd_n ENBD  ENSD  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* Twice the width, for a threshold on EN a little below ENB's
xienbd_m ENBD  EN    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
* Series pair at twice the inverter width
xienbd_p ENBD  ENSD  ENBP  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xienbd_q ENBP  EN    VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
* ENAD for the PMOS bias switches
xienad_n ENAD  ENBD  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xienad_p ENAD  ENBD  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- IBIAS input
* 2 uA at 1 uA/um. L=8 keeps channel-length modulation low in the 1:5
* mirror, whose drain follows VDD.
xnin     IBIAS IBIAS VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
* Five copies of the input diode, 10 uA into the VBP diode
xnm1     VBP   IBIAS VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
xnm2     VBP   IBIAS VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
xnm3     VBP   IBIAS VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
xnm4     VBP   IBIAS VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58
xnm5     VBP   IBIAS VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=8    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- VBP and VBN
* Unit density and length (8 uA per W=45 L=9) at 10 uA, three W=18.75 units
* interdigitated with those of its copy. The whole VBP family runs at a 0.32 V
* overdrive, 1.5 times its first width, for the fold's top sources.
xpd1     VBP   VBP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=18.75 l=9    ad=5.438 as=5.438 pd=38.08 ps=38.08
xpd2     VBP   VBP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=18.75 l=9    ad=5.438 as=5.438 pd=38.08 ps=38.08
xpd3     VBP   VBP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=18.75 l=9    ad=5.438 as=5.438 pd=38.08 ps=38.08
* Copy of the VBP diode, 10 uA into the VBN diode, three units as the diode
xpm1     NF    VBP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=18.75 l=9    ad=5.438 as=5.438 pd=38.08 ps=38.08
xpm2     NF    VBP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=18.75 l=9    ad=5.438 as=5.438 pd=38.08 ps=38.08
xpm3     NF    VBP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=18.75 l=9    ad=5.438 as=5.438 pd=38.08 ps=38.08
* Fold cascode density and length (W=160 L=2 for 40 uA) at 10 uA, body on
* its source as there. The cascode holds the copy at the fold top drop,
* which avoids a 6 % rise of the VBN current from 3 V to 5.5 V. Four W=10
* units in one n-well on NF.
xpmc1    VBN   VBPC  NF    NF   sky130_fd_pr__pfet_g5v0d10v5  w=10    l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58
xpmc2    VBN   VBPC  NF    NF   sky130_fd_pr__pfet_g5v0d10v5  w=10    l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58
xpmc3    VBN   VBPC  NF    NF   sky130_fd_pr__pfet_g5v0d10v5  w=10    l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58
xpmc4    VBN   VBPC  NF    NF   sky130_fd_pr__pfet_g5v0d10v5  w=10    l=2    ad=2.9   as=2.9   pd=20.58 ps=20.58
* Unit density and length (8 uA per W=12 L=6) at 10 uA. Nine times the first
* area, as the input stage's feeds it masters, for mismatch.
xnd      VBN   VBN   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=15    l=6    ad=4.35  as=4.35  pd=30.58 ps=30.58

* ---------------------------------------------------------------- VBPC
* One PMOS diode at high density: its VSG exceeds the fold cascode's by the
* drop that the top sources need, and follows IBIAS, process and temperature
* as their vdsat does (no resistor drop to go wrong when IBIAS is 20 % off).
* W=2 L=3.9 at 3 uA leaves each top source 0.10 V over Vdsat at ff_cold,
* 5.5 V, with IBIAS at 1.6 uA, the least of every corner.
xpcd     VBPC  VBPC  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=3.9  ad=0.58  as=0.58  pd=4.58  ps=4.58
* 1.5 copies of the IBIAS diode, 3 uA. VBN waits for VBPC through its
* cascode, so this sink hangs on IBIAS and not on VBN.
xpcs     VBPC  IBIAS VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=3     l=8    ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---------------------------------------------------------------- VBNC
* 3 uA at unit density and length
xncs     NCF   VBP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=16.875 l=9   ad=4.894 as=4.894 pd=34.33 ps=34.33
* Fold cascode density and length at 3 uA, body on its source, as in the
* VBN feed
xncc     VBNC  VBPC  NCF   NCF  sky130_fd_pr__pfet_g5v0d10v5  w=12    l=2    ad=3.48  as=3.48  pd=24.58 ps=24.58
* VBNC sits 0.12 V above the gate of a bottom mirror replica, so BOT
* follows the mirror gate voltage over process, temperature and IBIAS.
* 40 kOhm, 0.12 V at 3 uA. The fold cascodes have no body effect,
* their bodies being on their sources.
xrnc     VBNC  NCG   VSS        sky130_fd_pr__res_high_po     w=0.35  l=40
* Bottom mirror length at 1.4 times its density (W=63 L=11.5 for 40 uA),
* which with the resistor splits the room under the NMOS threshold between
* the bottom cascode and the mirror
xncd     NCG   NCG   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=3.3   l=11.5 ad=0.957 as=0.957 pd=7.18  ps=7.18

* ---------------------------------------------------------------- wake-up comparator
* CMP rises once VBP carries half its final current. The 1 uA excess then
* charges CMP slowly, which holds ENI back until VBP has settled.
* Quarter of a VBP unit, 2 uA once VBP has settled
xcmp_p   CMP   VBP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=11.25 l=9    ad=3.263 as=3.263 pd=23.08 ps=23.08
* IBIAS diode width at twice its length, about 1 uA
xcmp_n   CMP   IBIAS VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=16   ad=0.58  as=0.58  pd=4.58  ps=4.58
* NMOS gate capacitor of about 1.2 pF to VSS in four units, sets the ENI
* delay: about 1 us after VBN has settled, which the output stage needs to
* bring Cc to the driver's operating level. To VSS, so that a supply ramp
* with EN tied high does not drag CMP up and latch ENI before VBP is biased.
xccmpa   VSS   CMP   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10    l=10   ad=2.9   as=2.9   pd=20.58 ps=20.58
xccmpb   VSS   CMP   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10    l=10   ad=2.9   as=2.9   pd=20.58 ps=20.58
xccmpc   VSS   CMP   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10    l=10   ad=2.9   as=2.9   pd=20.58 ps=20.58
xccmpd   VSS   CMP   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10    l=10   ad=2.9   as=2.9   pd=20.58 ps=20.58
* L=10 limits the crowbar current while CMP ramps through the threshold
xcmp1_n  CMP1  CMP   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=10   ad=0.29  as=0.29  pd=2.58  ps=2.58
* Twice the NMOS width, same length
xcmp1_p  CMP1  CMP   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=10   ad=0.58  as=0.58  pd=4.58  ps=4.58
* L=4 limits the crowbar current while CMP1 falls slowly
xcmp2_n  CMP2  CMP1  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
* Twice the NMOS width, same length
xcmp2_p  CMP2  CMP1  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
* Minimum size
xcmp3_n  CMP3  CMP2  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* Twice the NMOS width
xcmp3_p  CMP3  CMP2  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
* Latches CMP high once CMP3 falls, so ENI switches within nanoseconds
* instead of following the CMP ramp. Weak enough for the power-down
* switch to override it.
xlat     CMP   CMP3  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58
* NOR of CMP3 and ENB, drives the output stage branch switch and phase
* inverters, about 0.05 pF. ENB drops ENI at once at EN falling, so the
* output switch opens before the delayed bias switches act.
xeni_n   ENI   CMP3  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xenib_n  ENI   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
* Series pair at twice the single W=4, for the same ENI rise at the
* release. CMP3 switches last and sits on ENI.
xeni_p   ENI   CMP3  ENIP  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
xenib_p  ENIP  ENB   VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=8     l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---------------------------------------------------------------- power-down switches
* Short and narrow, they move only node charge and the 2 uA input. On the
* delayed ENBD and ENAD, so that no bias line moves before ENI has opened
* the output switch.
xsib     IBIAS ENBD  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xsbn     VBN   ENBD  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xsbnc    VBNC  ENBD  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
* Overrides the CMP latch, which is four times longer. On ENB, so that CMP
* is discharged from EN falling and not from the bias going down.
xscmp    CMP   ENB   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1     l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* Short and narrow, they move only node charge
xsbp     VBP   ENAD  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xsbpc    VBPC  ENAD  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2     l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends sibrail_bias
