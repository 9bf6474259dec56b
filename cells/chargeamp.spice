* omegaxl charge amplifier

.subckt chargeamp_ota VDD VSS EN EN_N IAMP INP INN OUTN OUTP CMC VBN

* bias input and enable
XMIN IAMP EN PREF VSS sg13_lv_nmos w=2u l=0.3u ; cuts IAMP when disabled
XMREF PREF PREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2 ; 4 uA unit, long L for output resistance
XMPOFF PREF EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; parks every PMOS mirror off

* reference branches
XMPT NREF PREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2 ; 4 uA to the tail mirror
XMNREF NREF NREF VSS VSS sg13_lv_nmos w=4u l=2u ; tail reference diode
XMNOFF NREF EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; parks every NMOS mirror off
XMPC VBNC PREF VDD VDD sg13_lv_pmos w=2u l=2u ; 2 uA into the NMOS cascode bias
XMNCB VBNC VBNC VSS VSS sg13_lv_nmos w=0.5u l=8u ; sets sink drains near 0.3 V
XMPI VBIC PREF VDD VDD sg13_lv_pmos w=2u l=2u ; 2 uA into the input cascode bias
XMNIB VBIC VBIC VSS VSS sg13_lv_nmos w=0.3u l=16u ; input drains about 0.2 V above the tail
XMNP VBPC NREF VSS VSS sg13_lv_nmos w=2u l=2u ; 2 uA from the PMOS cascode bias
XMPCB VBPC VBPC VDD VDD sg13_lv_pmos w=0.5u l=3u ; keeps fold nodes about 0.3 V below VDD

* sink replica for the CMFB reference
XMPB VBNX1 PREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2 ; 4 uA, half the branch current
XMPBC VBN VBPC VBNX1 VDD sg13_lv_pmos w=4u l=0.5u ; same drain voltage as the fold sources
XMNBE VBN EN VBNX VSS sg13_lv_nmos w=2u l=0.13u ; opens the replica while disabled
XMNBC VBNX VBNC VBNS VSS sg13_lv_nmos w=2u l=0.5u ; half an output cascode
XMNB VBNS VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ; half an output sink

* input pair and tail
XMTAIL TAIL NREF VSS VSS sg13_lv_nmos w=4u l=2u m=18 ; 72 uA, long L for common-mode loop gain in reset
XM1 DRAINA INP TAIL VSS sg13_lv_nmos w=40u l=0.5u ng=4 ; wide for gm at 36 uA, gate cap kept below a quarter of the mass
XM2 DRAINB INN TAIL VSS sg13_lv_nmos w=40u l=0.5u ng=4 ; matched to XM1
XMIA FOLDA VBIC DRAINA VSS sg13_lv_nmos w=20u l=0.3u ng=2 ; cascode raises the fold-node resistance for DC gain
XMIB FOLDB VBIC DRAINB VSS sg13_lv_nmos w=20u l=0.3u ng=2 ; matched to XMIA

* folded cascode
XMFA FOLDA PREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=11 ; 44 uA
XMFB FOLDB PREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=11 ; 44 uA
XMCA OUTN VBPC FOLDA VDD sg13_lv_pmos w=8u l=0.5u ; gain against the fold pole
XMCB OUTP VBPC FOLDB VDD sg13_lv_pmos w=8u l=0.5u ; matched to XMCA
XMDA OUTN VBNC SINKA VSS sg13_lv_nmos w=4u l=0.5u ; gain against the cascode pole
XMDB OUTP VBNC SINKB VSS sg13_lv_nmos w=4u l=0.5u ; matched to XMDA
XMSA SINKA CMC VSS VSS sg13_lv_nmos w=1u l=2u ; strong inversion for low noise, gate near VCM
XMSB SINKB CMC VSS VSS sg13_lv_nmos w=1u l=2u ; matched to XMSA
.ends chargeamp_ota

.subckt chargeamp_cmfb VDD VSS EN_N VCM VBN RST RST_N OUTP OUTN CMC

* sense capacitors
XCCP OUTP CMC cap_cmim w=2.5u l=2.5u ; 10 fF, small because it loads the sense phase
XCCN OUTN CMC cap_cmim w=2.5u l=2.5u ; 10 fF

* switched capacitors, refreshed in sense and connected in reset
* The bottom plates share one node, so that the differential current of the reset-phase load
* passes no bottom switch.
XCSP TOPP BOTTOM cap_cmim w=25.8u l=25.8u ; 1 pF loads the reset-phase loop for phase margin
XCSN TOPN BOTTOM cap_cmim w=25.8u l=25.8u ; 1 pF

* refresh to VCM and VBN
XMSPRN TOPP RST_N VCM VSS sg13_lv_nmos w=0.3u l=0.13u ; small, charges only the CM error
XMSPRP TOPP RST VCM VDD sg13_lv_pmos w=0.3u l=0.13u ; small, charges only the CM error
XMSNRN TOPN RST_N VCM VSS sg13_lv_nmos w=0.3u l=0.13u ; small, charges only the CM error
XMSNRP TOPN RST VCM VDD sg13_lv_pmos w=0.3u l=0.13u ; small, charges only the CM error
XMBRN BOTTOM RST_N VBN VSS sg13_lv_nmos w=0.3u l=0.13u ; small, charges only the CM error
XMBRP BOTTOM RST VBN VDD sg13_lv_pmos w=0.3u l=0.13u ; small, charges only the CM error

* connect to the outputs and CMC
XMSPCN TOPP RST OUTP VSS sg13_lv_nmos w=4u l=0.13u ; 700 Ohm keeps the load effective at the crossover
XMSPCP TOPP RST_N OUTP VDD sg13_lv_pmos w=4u l=0.13u ; 700 Ohm keeps the load effective at the crossover
XMSNCN TOPN RST OUTN VSS sg13_lv_nmos w=4u l=0.13u ; 700 Ohm keeps the load effective at the crossover
XMSNCP TOPN RST_N OUTN VDD sg13_lv_pmos w=4u l=0.13u ; 700 Ohm keeps the load effective at the crossover
XMBCN BOTTOM RST CMC VSS sg13_lv_nmos w=0.3u l=0.13u ; small, CMC is sensitive to charge
XMBCP BOTTOM RST_N CMC VDD sg13_lv_pmos w=0.3u l=0.13u ; small, CMC is sensitive to charge

* preset while disabled
* Both sense capacitors are shorted so that they wake up near their working voltage
* without a reference current.
XMPP CMC EN_N OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ; shorts XCCP
XMPN CMC EN_N OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ; shorts XCCN
XMPV VBN EN_N VCM VSS sg13_lv_nmos w=0.5u l=0.13u ; holds VBN at VCM so XCSP, XCSN refresh to zero
.ends chargeamp_cmfb

.subckt chargeamp_feedback VDD VSS RST RST_N MASS DUMMY MASS_OUT DUMMY_OUT

* feedback capacitors
XCFM MASS_OUT MASS cap_cmim w=1.14u l=1.14u ; minimum MIM, sets the gain
XCFD DUMMY_OUT DUMMY cap_cmim w=1.14u l=1.14u ; matched to XCFM

* input dummy
XCDUM DUMMY VSS cap_cmim w=15.4u l=15.4u ; 360 fF, the mass node as the bench sees it

* reset switches
XMRMN MASS_OUT RST MASS VSS sg13_lv_nmos w=2u l=0.13u ; low Ron keeps the reset-loop pole high
XMRMP MASS_OUT RST_N MASS VDD sg13_lv_pmos w=2u l=0.13u ; low Ron keeps the reset-loop pole high
XMRDN DUMMY_OUT RST DUMMY VSS sg13_lv_nmos w=2u l=0.13u ; matched to XMRMN
XMRDP DUMMY_OUT RST_N DUMMY VDD sg13_lv_pmos w=2u l=0.13u ; matched to XMRMP
.ends chargeamp_feedback

.subckt chargeamp_cds VDD VSS VCM S1 S1_N S2 S2_N OUTP OUTN XP XN

* series capacitors
XCSP OUTP CDSP cap_cmim w=8.9u l=8.9u ; 120 fF, a divider near 0.69 into the lead's 47 fF and 8 fF of wiring
XCSN OUTN CDSN cap_cmim w=8.9u l=8.9u ; matches XCSP

* clamp while S1 is high
XMCPN CDSP S1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ; clamp
XMCPP CDSP S1_N VCM VDD sg13_lv_pmos w=0.5u l=0.13u ; clamp
XMCNN CDSN S1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ; clamp
XMCNP CDSN S1_N VCM VDD sg13_lv_pmos w=0.5u l=0.13u ; clamp

* connect while S2 is high
XMTPN CDSP S2 XP VSS sg13_lv_nmos w=0.5u l=0.13u ; small to limit charge injection
XMTPP CDSP S2_N XP VDD sg13_lv_pmos w=0.5u l=0.13u ; small to limit charge injection
XMTNN CDSN S2 XN VSS sg13_lv_nmos w=0.5u l=0.13u ; matched
XMTNP CDSN S2_N XN VDD sg13_lv_pmos w=0.5u l=0.13u ; matched
.ends chargeamp_cds

.subckt chargeamp_tie VSS EN EN_N VCM MASS

* The middle node goes to VCM while enabled, so the device on MASS sees no drain to
* source voltage and only junction and gate leakage reaches the mass.
XMTA MASS EN_N MIDDLE VSS sg13_lv_nmos w=0.3u l=0.5u ; long L for low leakage
XMTB MIDDLE EN_N VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; takes the 0.6 V while enabled
XMTM MIDDLE EN VCM VSS sg13_lv_nmos w=0.3u l=0.13u ; holds the middle node at VCM
.ends chargeamp_tie

.subckt chargeamp_enable VDD VSS EN EN_N
XMENP EN_N EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMENN EN_N EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends chargeamp_enable

.subckt chargeamp VDD VSS EN VCM IAMP MASS RST RST_N S1 S1_N S2 S2_N XP XN

* wire loads
XWM MASS VSS cparasitic c=5f
XWP OUTP VSS cparasitic c=5f
XWN OUTN VSS cparasitic c=5f

XEN VDD VSS EN EN_N chargeamp_enable
XOTA VDD VSS EN EN_N IAMP MASS DUMMY OUTN OUTP CMC VBN chargeamp_ota
XCMFB VDD VSS EN_N VCM VBN RST RST_N OUTP OUTN CMC chargeamp_cmfb
XFB VDD VSS RST RST_N MASS DUMMY OUTN OUTP chargeamp_feedback
XCDS VDD VSS VCM S1 S1_N S2 S2_N OUTP OUTN XP XN chargeamp_cds
XTIE VSS EN EN_N VCM MASS chargeamp_tie
.ends chargeamp
