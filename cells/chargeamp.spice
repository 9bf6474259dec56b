* omegaxl charge amplifier

.subckt chargeamp_ota VDD VSS EN EN_N IAMP INP INN OUTN OUTP CMC VBN

* bias input and enable
XMIN IAMP EN PREF VSS sg13_lv_nmos w=2u l=0.3u ; cuts IAMP when disabled
XMREF PREF PREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2 ; 4 uA unit, long L for output resistance
XMPOFF PREF EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; parks every PMOS mirror off

* reference branches
XMPT NREF PREF VDD VDD sg13_lv_pmos w=2u l=2u ; 2 uA, half of XMREF, to the tail mirror
XMNREF NREF NREF VSS VSS sg13_lv_nmos w=4u l=3u ; tail reference diode, one tail unit
XMNOFF NREF EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; parks every NMOS mirror off
XMPI VBIC PREF VDD VDD sg13_lv_pmos w=1u l=2u ; 1 uA into the input cascode bias
XMNIB VBIC VBIC VBICR VSS sg13_lv_nmos w=0.5u l=0.3u ; XMIA at its current density
XRIB VBICR VBICM VSS rppd w=0.5u l=500u ; 255 kOhm, with XRIH puts the input drains about 0.55 V up
XRIH VBICM VSS VSS rhigh w=0.5u l=79u ; 256 kOhm, falls with temperature and offsets part of the reference current's rise
XMNP VBPC NREF VSS VSS sg13_lv_nmos w=4u l=3u ; 2 uA from the PMOS cascode bias
XMPCB VBPC VBPC VBPCR VDD sg13_lv_pmos w=2u l=0.5u ; XMCA at its current density
XRPC VDD VBPCM VSS rppd w=0.5u l=113.4u ; 58 kOhm, with XRPH sets the fold nodes about 0.27 V below VDD at tt and splits the headroom at 1.08 V and 85 C, 36 to 40 mV over vdsat for XMFA and 25 to 31 mV for XMCA
XRPH VBPCM VBPCR VSS rhigh w=0.5u l=18.9u ; 60 kOhm

* sink replica for the CMFB reference
XMPB VBNX1 PREF VDD VDD sg13_lv_pmos w=2u l=2u ; 2 uA, a quarter of the output branch
XMPBC VBN VBPC VBNX1 VDD sg13_lv_pmos w=2u l=0.5u ; a quarter of XMCA, same drain voltage as the fold sources
XMNBE VBN EN VBNS VSS sg13_lv_nmos w=1u l=0.13u ; opens the replica while disabled
XMNB VBNS VBN VSS VSS sg13_lv_nmos w=0.25u l=2u ; a quarter of an output sink, without a cascode since a gate on BOOSTA let the operating point latch

* input pair and tail
XMTAIL TAIL NREF VSS VSS sg13_lv_nmos w=4u l=3u m=36 ; 72 uA, 3 um so the tail's drain voltage moves the output common mode less
XM1 DRAINA INP TAIL VSS sg13_lv_nmos w=80u l=0.25u ng=8 ; near weak inversion for gm at 36 uA with 30 fF of gate, the gate area of a 40/0.5 pair for flicker
XM2 DRAINB INN TAIL VSS sg13_lv_nmos w=80u l=0.25u ng=8 ; matched to XM1
XMIA FOLDA VBIC DRAINA VSS sg13_lv_nmos w=20u l=0.3u ng=2 ; cascode raises the fold-node resistance for DC gain
XMIB FOLDB VBIC DRAINB VSS sg13_lv_nmos w=20u l=0.3u ng=2 ; matched to XMIA

* folded cascode
XMFA FOLDA PREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=11 ; 44 uA
XMFB FOLDB PREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2 m=11 ; 44 uA
XMCA OUTN VBPC FOLDA VDD sg13_lv_pmos w=8u l=0.5u ; gain against the fold pole
XMCB OUTP VBPC FOLDB VDD sg13_lv_pmos w=8u l=0.5u ; matched to XMCA
* Each output cascode has a one-transistor booster. Without it the sense-phase loop gain at
* ss_cold stays near 15, which costs 3 % of the CDS gain there.
XMBA BOOSTA SINKA VSS VSS sg13_lv_nmos w=0.6u l=4u ; boosts XMDA, holds SINKA near 0.33 V, long L for gain
XMLA BOOSTA PREF VDD VDD sg13_lv_pmos w=0.5u l=2u ; 0.5 uA booster load
XMDA OUTN BOOSTA SINKA VSS sg13_lv_nmos w=4u l=0.5u ; gain against the cascode pole
XMBB BOOSTB SINKB VSS VSS sg13_lv_nmos w=0.6u l=4u ; matched to XMBA
XMLB BOOSTB PREF VDD VDD sg13_lv_pmos w=0.5u l=2u ; matched to XMLA
XMDB OUTP BOOSTB SINKB VSS sg13_lv_nmos w=4u l=0.5u ; matched to XMDA
XWBA BOOSTA VSS cparasitic c=5f ; wire to the cascode gate, since the bare node stalled the solver at a sense edge
XWBB BOOSTB VSS cparasitic c=5f ; matched to XWBA
XMSA SINKA CMC VSS VSS sg13_lv_nmos w=0.5u l=1u ; strong inversion, gate near VCM so the CMFB preset starts close, small gate so the reset edge moves CMC less
XMSB SINKB CMC VSS VSS sg13_lv_nmos w=0.5u l=1u ; matched to XMSA
.ends chargeamp_ota

.subckt chargeamp_cmfb VDD VSS EN_N VCM VBN RST RST_N OUTP OUTN CMC

* sense capacitors
XCCP OUTP CMC cap_cmim w=1.75u l=1.75u ; 5 fF, small because it loads the sense phase
XCCN OUTN CMC cap_cmim w=1.75u l=1.75u ; 5 fF

* switched capacitors, refreshed in sense and connected in reset
* The bottom plates share one node, so that the differential current of the reset-phase load
* passes no bottom switch.
XCSP TOPP BOTTOM cap_cmim w=25.8u l=25.8u ; 1 pF loads the reset-phase loop for phase margin
XCSN TOPN BOTTOM cap_cmim w=25.8u l=25.8u ; 1 pF

* refresh to VCM and VBN
XMSPRN TOPP RST_N VCM VSS sg13_lv_nmos w=0.3u l=0.13u ; small, charges only the CM error
XMSPRP TOPP RST VCM VDD sg13_lv_pmos w=1u l=0.13u ; 1 um refreshes 1 pF within the sense phase at 1.08 V, where the NMOS is off
XMSNRN TOPN RST_N VCM VSS sg13_lv_nmos w=0.3u l=0.13u ; small, charges only the CM error
XMSNRP TOPN RST VCM VDD sg13_lv_pmos w=1u l=0.13u ; as XMSPRP
XMBRN BOTTOM RST_N VBN VSS sg13_lv_nmos w=0.3u l=0.13u ; small, charges only the CM error
XMBRP BOTTOM RST VBN VDD sg13_lv_pmos w=1u l=0.13u ; as XMSPRP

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
XCSP OUTP CDSP cap_cmim w=9.3u l=9.3u ; 131 fF, a divider near 0.69 into the lead's 47 fF, 8 fF of wiring and the switches
XCSN OUTN CDSN cap_cmim w=9.3u l=9.3u ; matches XCSP

* clamp while S1 is high
XMCPN CDSP S1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ; clamp
XMCPP CDSP S1_N VCM VCM sg13_lv_pmos w=0.5u l=0.13u ; well on VCM lowers its threshold, so the clamp conducts at 1.08 V and -40 C with no extra switch charge
XMCNN CDSN S1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ; clamp
XMCNP CDSN S1_N VCM VCM sg13_lv_pmos w=0.5u l=0.13u ; matched to XMCPP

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
