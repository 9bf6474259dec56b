omegaxl charge amplifier loop gains
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/chargeamp.spice
.param vdd=1.2 vddh=3.3
.options reltol=1e-4 method=gear

* The CDS nodes float in reset, so every node gets 100 GOhm to ground for the operating point.
* It moves the loop gains by under 1 % above 100 kHz.
.options rshunt=1e11

* One copy of the amplifier with its feedback network, cut by a probe at the input gates
* (differential) and at the sink gates (common mode). Each probe is a series voltage
* source followed by a current injection into the network side, driven from the
* control nets so that both copies are probed in the same analysis.
.subckt loop VDD VSS RST RST_N S1 S1_N S2 S2_N DRIVE_V_DM DRIVE_I_DM DRIVE_V_CM DRIVE_I_CM

* references
VCMS VCM_SOURCE VSS 0.6
RCM VCM_SOURCE VCM 1k
IAMP IAMP VSS 4u
XEN VDD VSS VDD EN_N chargeamp_enable

* block under test
XOTA VDD VSS VDD EN_N IAMP MASS_GATE DUMMY_GATE OUTN OUTP CMC_GATE VBN chargeamp_ota
XCMFB VDD VSS EN_N VCM VBN RST RST_N OUTP OUTN CMC chargeamp_cmfb
XFB VDD VSS RST RST_N MASS DUMMY OUTN OUTP chargeamp_feedback
XCDS VDD VSS VCM S1 S1_N S2 S2_N OUTP OUTN XP XN chargeamp_cds
XTIE VSS VDD EN_N VCM MASS chargeamp_tie
XWM MASS VSS cparasitic c=5f
XWP OUTP VSS cparasitic c=5f
XWN OUTN VSS cparasitic c=5f

* lead input
XLP XP VCM cap_cmim w=11.5u l=11.5u
XLN XN VCM cap_cmim w=11.5u l=11.5u

* sensor at its electrodes, which are AC ground through their drivers
CPAD MASS VSS 100f
RMASS MASS SENSOR 500
CSENSE SENSOR VSS 224.6f
CFORCE SENSOR VSS 20.3f

* differential probe
EVM MASS_GATE MASS_TAP DRIVE_V_DM VSS 1
VMM MASS_TAP MASS 0
GIM VSS MASS DRIVE_I_DM VSS 1
EVD DUMMY_GATE DUMMY_TAP DRIVE_V_DM VSS -1
VMD DUMMY_TAP DUMMY 0
GID VSS DUMMY DRIVE_I_DM VSS -1

* common-mode probe
EVC CMC_GATE CMC_TAP DRIVE_V_CM VSS 1
VMC CMC_TAP CMC 0
GIC VSS CMC DRIVE_I_CM VSS 1

* DC paths that the switched network sets by charge
* The inputs take the output level and CMC takes the voltage held on the CMFB capacitors;
* the inductors open every path above a few hertz.
LDM OUTN MASS 1e12
LDD OUTP DUMMY 1e12
* The held level is kept above 0.2 V, since below it the outputs, CMC and VBN found a false
* operating point near -0.8 V at ss and 85 C.
ECM CMC_HELD VSS VOL='max((V(OUTP)+V(OUTN))/2-V(VCM)+V(VBN), 0.2)'
LCM CMC_HELD CMC 1e12
.ends loop

VDD vdd 0 {vdd}
VHI hi 0 {vdd}
VDM_V dvd 0 dc 0 ac 0
VDM_I did 0 dc 0 ac 0
VCM_V dvc 0 dc 0 ac 0
VCM_I dic 0 dc 0 ac 0

* start the operating point near the working levels, away from a state with negative nodes
.nodeset v(xreset.outp)=0.6 v(xreset.outn)=0.6 v(xreset.mass)=0.6 v(xreset.dummy)=0.6 v(xreset.cmc)=0.55 v(xreset.vbn)=0.55
.nodeset v(xsense.outp)=0.6 v(xsense.outn)=0.6 v(xsense.mass)=0.6 v(xsense.dummy)=0.6 v(xsense.cmc)=0.55 v(xsense.vbn)=0.55

* reset phase: RST high, S1 and S2 low
XRESET vdd 0 hi 0 0 hi 0 hi dvd did dvc dic loop
* sense phase after the first sample: RST and S1 low, S2 high
XSENSE vdd 0 0 hi 0 hi hi 0 dvd did dvc dic loop

.control
set num_threads=1
set units=degrees

* differential, voltage injection
alter vdm_v acmag=1
ac dec 40 10k 10g
let rv = (v(xreset.mass)-v(xreset.dummy))/2
let ri = (i(v.xreset.vmm)-i(v.xreset.vmd))/2
let sv = (v(xsense.mass)-v(xsense.dummy))/2
let si = (i(v.xsense.vmm)-i(v.xsense.vmd))/2

* differential, current injection
alter vdm_v acmag=0
alter vdm_i acmag=1
ac dec 40 10k 10g
let rv = (v(xreset.mass)-v(xreset.dummy))/2
let ri = (i(v.xreset.vmm)-i(v.xreset.vmd))/2
let sv = (v(xsense.mass)-v(xsense.dummy))/2
let si = (i(v.xsense.vmm)-i(v.xsense.vmd))/2

* common mode, voltage injection
alter vdm_i acmag=0
alter vcm_v acmag=1
ac dec 40 10k 10g
let rv = v(xreset.cmc)
let ri = i(v.xreset.vmc)
let sv = v(xsense.cmc)
let si = i(v.xsense.vmc)

* common mode, current injection
alter vcm_v acmag=0
alter vcm_i acmag=1
ac dec 40 10k 10g
let rv = v(xreset.cmc)
let ri = i(v.xreset.vmc)
let sv = v(xsense.cmc)
let si = i(v.xsense.vmc)

* combine the two injections of each loop
let t_dm_reset = -1/(1-1/(2*(ac1.ri*ac2.rv-ac1.rv*ac2.ri)-ac1.rv-ac2.ri))
let t_dm_sense = -1/(1-1/(2*(ac1.si*ac2.sv-ac1.sv*ac2.si)-ac1.sv-ac2.si))
let t_cm_reset = -1/(1-1/(2*(ac3.ri*rv-ac3.rv*ri)-ac3.rv-ri))
let t_cm_sense = -1/(1-1/(2*(ac3.si*sv-ac3.sv*si)-ac3.sv-si))

* gain and phase of each loop
let g_dm_reset = db(t_dm_reset)
let p_dm_reset = cph(t_dm_reset)
let g_dm_sense = db(t_dm_sense)
let p_dm_sense = cph(t_dm_sense)
let g_cm_reset = db(t_cm_reset)
let p_cm_reset = cph(t_cm_reset)
let g_cm_sense = db(t_cm_sense)
let p_cm_sense = cph(t_cm_sense)

* crossover and margin
meas ac f_dm_reset when g_dm_reset=0 fall=1
meas ac q_dm_reset find p_dm_reset when g_dm_reset=0 fall=1
meas ac f_dm_sense when g_dm_sense=0 fall=1
meas ac q_dm_sense find p_dm_sense when g_dm_sense=0 fall=1
meas ac f_cm_reset when g_cm_reset=0 fall=1
meas ac q_cm_reset find p_cm_reset when g_cm_reset=0 fall=1
meas ac f_cm_sense when g_cm_sense=0 fall=1
meas ac q_cm_sense find p_cm_sense when g_cm_sense=0 fall=1
meas ac dc_dm_sense find g_dm_sense at=100k
meas ac dc_dm_reset find g_dm_reset at=100k

* report
let phase_margin_deg = 180 + q_dm_reset
let ugf_dm_reset_mhz = f_dm_reset/1e6
print phase_margin_deg ugf_dm_reset_mhz
let phase_margin_deg = 180 + q_dm_sense
let ugf_dm_sense_mhz = f_dm_sense/1e6
print phase_margin_deg ugf_dm_sense_mhz
let phase_margin_deg = 180 + q_cm_reset
let ugf_cm_reset_mhz = f_cm_reset/1e6
print phase_margin_deg ugf_cm_reset_mhz
let phase_margin_deg = 180 + q_cm_sense
let ugf_cm_sense_mhz = f_cm_sense/1e6
print phase_margin_deg ugf_cm_sense_mhz
let loop_gain_dm_sense_db = dc_dm_sense
let loop_gain_dm_reset_db = dc_dm_reset
print loop_gain_dm_sense_db loop_gain_dm_reset_db
.endc
.end
